import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


search = load("search4", "benches/window4/search.py")
bank_trim = load("bank_trim4", "benches/window4/bank_trim.py")


# TRIM LINES

def test_zero_code_lines_match_the_bench_file():
    text = (ROOT / "benches/window4/zero_code.spice").read_text()
    for k in range(1, 16):
        for i, high in enumerate(search.segment_lines(0)):
            match = re.search(rf"^vtr{k}_{i} tr{k}_{i} 0 (\S+)$", text, re.M)
            assert match, f"tr{k}_{i} missing"
            assert match.group(1) == ("{vddl}" if high else "0")


@pytest.mark.parametrize("code, lines", [
    (0, [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]),
    (63, [0] * 11),
    (-64, [1] * 11),
    (-1, [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0]),
])
def test_segment_lines_decode(code, lines):
    assert search.segment_lines(code) == lines


def test_higher_code_sets_fewer_lines():
    counts = [sum(search.segment_lines(code)) for code in range(-64, 64)]
    levels = [63 - code for code in range(-64, 64)]
    assert levels == sorted(levels, reverse=True)
    assert counts[0] == 11 and counts[-1] == 0


# LOAD WORD

def test_load_shifts_most_significant_bit_of_code15_first():
    wave = search.Waveform(1.8, 0.5, 0.5, 0.0)
    codes = [0] * 14 + [-1]
    wave.load(codes)
    tdi = wave.points["vtdi"]
    assert tdi[2][1] == 1.8  # the first bit shifted is code15's sign bit
    rises = [when for (when, value), (_, before) in zip(wave.points["vclk"][1:], wave.points["vclk"]) if value > before]
    assert len(rises) == 15 * 7 + 1


def test_load_refuses_a_code_outside_the_range():
    with pytest.raises(search.BenchError):
        search.Waveform(1.8, 0.5, 0.5, 0.0).load([64] + [0] * 14)


# READINGS

def table(time, outputs, drive=None):
    data = {"time": np.array(time, dtype=float), "v(vddl)": np.full(len(time), 1.8)}
    for k in range(1, 16):
        data[f"v(q{k})"] = np.array(outputs.get(k, [0.0] * len(time)), dtype=float)
    if drive is not None:
        data["v(sense_drive)"] = np.array(drive, dtype=float)
    return data


def test_bits_are_read_against_half_vddl():
    data = table([0, 1e-6], {3: [0.0, 1.0], 4: [0.0, 0.8]})
    bits = search.bits_at(data, 1.8, [1e-6])
    assert bits[0][2] == 1 and bits[0][3] == 0


def test_rising_crossing_interpolates_the_drive():
    data = table([0, 1e-6, 2e-6], {1: [0.0, 0.0, 1.8]}, drive=[0.5, 0.6, 0.7])
    found = search.rising_crossings(data, 1.8, "sense_drive")
    assert found[0] == pytest.approx(0.65)
    assert np.isnan(found[1])


# BANK STATISTICS

def test_bank_figures_count_spare_codes_and_steps():
    codes = np.arange(-64, 64)
    points = np.stack([0.69 + 0.03 * k + 0.002 * codes for k in range(15)], axis=1)
    figures = bank_trim.figures(points)
    assert figures["spare_codes_min"] == 63
    assert figures["step_max_mv"] == pytest.approx(2.0)
    assert figures["step_min_mv"] == pytest.approx(2.0)


def test_bank_figures_see_a_backward_step():
    codes = np.arange(-64, 64)
    points = np.stack([0.69 + 0.03 * k + 0.002 * codes for k in range(15)], axis=1)
    points[80, 4] -= 0.005
    figures = bank_trim.figures(points)
    assert figures["step_min_mv"] < 0
    assert figures["step_min_comparator"] == 5


def test_bank_table_with_a_missing_row_is_refused(tmp_path):
    path = tmp_path / "bank_trim.dat"
    header = "v(code) " + " ".join(f"v(in{k})" for k in range(1, 16))
    rows = [" ".join(["%d" % code] + ["0.9"] * 15) for code in range(-64, 63)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        bank_trim.read_switching_points(path)


# BENCH WIRING

def test_leak_bench_drives_each_comparator_on_its_own_line_type():
    """bank_leak.sp names the split between the two trim structures by hand; it must follow
    the split that ip/tiq_bank4.py builds."""
    bank = load("tiq_bank4", "ip/tiq_bank4.py")
    text = (ROOT / "benches/window4/bank_leak.sp").read_text()
    for k in range(1, 16):
        match = re.search(rf"^xc{k} in{k} vreg 0 ([np])0 ", text, re.M)
        assert match, f"comparator {k} missing"
        assert match.group(1) == ("p" if k >= bank.SPLIT else "n"), f"comparator {k}"
