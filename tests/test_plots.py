import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "tests" / "cases" / "plots" / "spec"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


@pytest.fixture
def spec(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(SPEC, copy)
    return copy


def write_sample(folder, number, thresholds, first_line="* run at sf, 2.7 V, -40 C"):
    run = folder / f"sf_temp_-40.0_sample_{number}"
    run.mkdir()
    lines = [f"t{k}_mv = {value}" for k, value in enumerate(thresholds, start=1)]
    (run / "run.log").write_text("\n".join(lines + ["vreg_v = 1.8"]) + "\n")
    (run / "run.sp").write_text(first_line + "\n")
    shutil.copy(SPEC / "drift" / "tt" / "cells.spice", run / "cells.spice")


# KNOWN ANSWERS

def test_drift_table_and_source():
    tables, source = plots.read_drift(str(SPEC), corners=("tt",))
    assert tables["tt"].shape == (7, 3)
    assert np.allclose(tables["tt"][0], [741.61, 720.54, 693.56])
    assert np.allclose(tables["tt"][6], [1058.97, 1080.73, 1105.04])
    assert source == "tiq_bank extracted"


def test_delays_by_comparator_and_overdrive():
    delays, _ = plots.read_delays(str(SPEC))
    assert delays["up"].shape == (7, 4)
    assert np.allclose(delays["up"][0], [12.0589, 8.24588, 5.57714, 3.34387])
    assert np.all(delays["down"][:, 0] > delays["down"][:, 3])


def test_sweep_sorted_by_level():
    levels, currents, largest, limit, conditions, _ = plots.read_sweep(str(SPEC))
    assert list(levels) == [500, 900, 1300]
    assert np.allclose(currents, [77.1076, 161.788, 80.1261])
    assert largest == 161.788
    assert limit == 400
    assert conditions == ("tt", "3.6 V", "27 C")


def test_loop_phase_placed_as_in_the_deck():
    curves, margins, sense_heavy, _, _ = plots.read_loop(str(SPEC))
    assert margins == {"light": 70.0, "heavy": 60.0}
    assert sense_heavy == pytest.approx(1.07971)
    light = curves["light"]
    phase, crossing, at_crossing = plots.phase_at_crossing(light["frequency"], light["gain_db"], light["phase"])
    assert crossing == pytest.approx(np.sqrt(1e13))
    assert at_crossing == pytest.approx(-110)
    assert np.allclose(phase, light["phase"])
    heavy = curves["heavy"]
    phase, _, at_crossing = plots.phase_at_crossing(heavy["frequency"], heavy["gain_db"], heavy["phase"])
    assert at_crossing == pytest.approx(-120)
    assert np.allclose(phase, heavy["phase"] - 360)


def test_startup_waveform():
    waveform, settle, _, _ = plots.read_startup(str(SPEC))
    assert len(waveform["time_s"]) == 5
    assert waveform["vreg_v"][2] == pytest.approx(1.8003229469)
    assert settle == pytest.approx(0.69294)


def test_psrr_envelope_is_the_worst_point_at_each_frequency():
    envelopes, worst, limit, source = plots.read_psrr(str(SPEC), corners=("tt",))
    frequency, transfer = envelopes["tt"]
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6]
    # idle, mid and below7 each hold the worst at a different frequency
    assert list(transfer) == [-50.0, -55.0, -44.0, -45.0]
    assert worst == {"tt": -44.0}
    assert limit == -40
    assert source == "tiq_bank extracted"


def test_psrr_missing_point_fails(spec):
    (spec / "psrr" / "tt" / "psrr_mid.txt").unlink()
    with pytest.raises(FileNotFoundError, match="psrr_mid.txt"):
        plots.read_psrr(str(spec), corners=("tt",))


def test_psrr_garbled_or_mismatched_sweep_fails(spec):
    below = spec / "psrr" / "tt" / "psrr_below7.txt"
    text = below.read_text()
    below.write_text(text.replace("-4.4000000000e+01", "nan"))
    with pytest.raises(ValueError, match="not finite"):
        plots.read_psrr(str(spec), corners=("tt",))
    below.write_text(text.replace("1.0000000000e+05", "2.0000000000e+05"))
    with pytest.raises(ValueError, match="different frequencies"):
        plots.read_psrr(str(spec), corners=("tt",))


def test_gaps_of_every_sample(tmp_path):
    nominal = 720.0 + 60.0 * np.arange(7)
    for number, shift in ((1, 0.0), (2, 31.0), (3, -27.0)):
        thresholds = nominal.copy()
        thresholds[3] += shift
        write_sample(tmp_path, number, thresholds)
    smallest, limit, conditions, source = plots.read_gaps(str(tmp_path), 3)
    assert np.allclose(smallest, [60.0, 29.0, 33.0])
    assert limit == 25
    assert conditions == ("sf", "2.7 V", "-40 C")
    assert source == "tiq_bank extracted"


# MISSING OR GARBLED INPUT

def test_missing_run_folder_is_named(spec):
    shutil.rmtree(spec / "loop")
    with pytest.raises(FileNotFoundError, match="loop"):
        plots.read_loop(str(spec))
    with pytest.raises(SystemExit, match="no run folder .*drift"):
        plots.main([str(spec / "absent"), str(spec)])


def test_missing_file_fails(spec):
    (spec / "loop" / "tt" / "loop_heavy.txt").unlink()
    with pytest.raises(FileNotFoundError, match="loop_heavy.txt"):
        plots.read_loop(str(spec))
    (spec / "drift" / "tt" / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError, match="cells.spice"):
        plots.read_drift(str(spec), corners=("tt",))


def test_missing_figure_fails(spec):
    log = spec / "current_sweep" / "tt" / "run.log"
    log.write_text(log.read_text().replace("ivin_max_ua = 161.788\n", ""))
    with pytest.raises(KeyError, match="ivin_max_ua"):
        plots.read_sweep(str(spec))
    log = spec / "drift" / "tt" / "run.log"
    log.write_text(log.read_text().replace("t4_27_mv", "t4_28_mv"))
    with pytest.raises(KeyError, match="t4_27_mv"):
        plots.read_drift(str(spec), corners=("tt",))


def test_short_sweep_fails(spec):
    log = spec / "current_sweep" / "tt" / "run.log"
    log.write_text(log.read_text().replace("ivin_1300_ua", "ivin_1250_ua"))
    with pytest.raises(ValueError, match="do not span"):
        plots.read_sweep(str(spec))


def test_garbled_waveform_fails(spec):
    path = spec / "startup" / "tt" / "startup_waveform.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        plots.read_startup(str(spec))
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(ValueError, match="too few rows"):
        plots.read_startup(str(spec))
    path.write_text(lines[0].replace("en_v", "en") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(KeyError, match="en_v"):
        plots.read_startup(str(spec))


def test_garbled_deck_header_fails(spec):
    (spec / "startup" / "tt" / "run.sp").write_text("* startup\n")
    with pytest.raises(ValueError, match="run at"):
        plots.read_startup(str(spec))


def test_mixed_netlists_fail(tmp_path):
    nominal = 720.0 + 60.0 * np.arange(7)
    write_sample(tmp_path, 1, nominal)
    write_sample(tmp_path, 2, nominal)
    cells = tmp_path / "sf_temp_-40.0_sample_2" / "cells.spice"
    cells.write_text(cells.read_text().replace(", extracted by Magic", ""))
    with pytest.raises(ValueError, match="mix netlists"):
        plots.read_gaps(str(tmp_path), 2)


def test_missing_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gap"\nfigure = "thresholds.gap_min_mv"\nmin = 25\n')
    assert plots.row_limit(str(path), "gap", "min") == 25
    with pytest.raises(KeyError, match="no max in a row named gap"):
        plots.row_limit(str(path), "gap", "max")
    with pytest.raises(KeyError, match="row named current"):
        plots.row_limit(str(path), "current", "max")


def test_loop_without_crossing_fails():
    frequency = np.array([1e3, 1e6, 1e9])
    with pytest.raises(ValueError, match="0 dB"):
        plots.phase_at_crossing(frequency, np.array([40.0, 20.0, 5.0]), np.zeros(3))
