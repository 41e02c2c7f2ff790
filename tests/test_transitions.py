import os
import re
import shutil
import subprocess

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
VDDL = 1.8


# SYNTHETIC OUTPUTS

def pulses(crossings):
    """A PWL that starts low and crosses VDDL/2 the given number of times, 1 us apart."""
    points = ["0 0"]
    level = 0.0
    for index in range(crossings):
        time = (index + 1) * 1e-6
        points.append(f"{time:.9f} {level}")
        level = VDDL - level
        points.append(f"{time + 1e-9:.9f} {level}")
    points.append(f"{(crossings + 2) * 1e-6:.9f} {level}")
    return " ".join(points)


def run_count(tmp_path, crossings, define_edges=7):
    deck = ["transition count with known crossings"]
    for k, count in enumerate(crossings, start=1):
        deck.append(f"vq{k} q{k} 0 pwl({pulses(count)})")
        deck.append(f"rq{k} q{k} 0 1k")
    deck += [".control", "set num_threads=1", f"tran 10n {(max(crossings) + 3) * 1e-6:.9f}"]
    deck += [f"let q_edge{k} = v(q{k}) - {VDDL / 2}" for k in range(1, define_edges + 1)]
    deck += [f".include {os.path.abspath(os.path.join(BENCHES, 'transitions.ctl'))}", ".endc", ".end"]
    path = tmp_path / "count.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    found = re.findall(r"^extra_transitions = (\S+)", result.stdout, re.MULTILINE)
    return result, found


# CASES

def test_clean_ramp_has_no_extra_transition(tmp_path):
    result, found = run_count(tmp_path, [2] * 7)
    assert found == ["0"], result.stdout[-2000:]


@pytest.mark.parametrize("chattering, extra", [(0, 3), (6, 1)])
def test_chatter_counts_each_extra_crossing(tmp_path, chattering, extra):
    crossings = [2] * 7
    crossings[chattering] = 2 + extra
    result, found = run_count(tmp_path, crossings)
    assert [float(value) for value in found] == [extra], result.stdout[-2000:]


def test_two_chattering_outputs_add_up(tmp_path):
    result, found = run_count(tmp_path, [2, 4, 2, 2, 2, 2, 6])
    assert [float(value) for value in found] == [6], result.stdout[-2000:]


def test_missing_output_prints_no_count(tmp_path):
    result, found = run_count(tmp_path, [2] * 7, define_edges=6)
    assert not found
    assert "q_edge7 is missing" in result.stdout
