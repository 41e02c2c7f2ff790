import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tiq_readout.sv"
MESSAGE = "WIDTH must be 7 or 15"


def icarus(width, tmp_path):
    return subprocess.run(["iverilog", "-g2012", "-s", "tiq_readout", f"-Ptiq_readout.WIDTH={width}",
                           "-o", str(tmp_path / "readout.vvp"), str(RTL)], capture_output=True, text=True)


def yosys(width):
    script = f"read_slang {RTL} -G WIDTH={width}; hierarchy -top tiq_readout"
    return subprocess.run(["yosys", "-p", script], capture_output=True, text=True)


@pytest.mark.parametrize("width", [7, 15])
def test_readout_widths_elaborate(width, tmp_path):
    assert icarus(width, tmp_path).returncode == 0
    assert yosys(width).returncode == 0


@pytest.mark.parametrize("width", [1, 6, 8, 14, 16])
def test_readout_other_widths_refused(width, tmp_path):
    result = icarus(width, tmp_path)
    assert result.returncode != 0
    assert MESSAGE in result.stdout + result.stderr
    result = yosys(width)
    assert result.returncode != 0
    assert MESSAGE in result.stdout + result.stderr
