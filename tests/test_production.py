import importlib.util
import json
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from production import Capture, CaptureError, Limits, Plan, Result, Timing, code_count, measure, schedule  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "production")
PARTS = json.load(open(os.path.join(CASES, "parts.json")))
BAD = json.load(open(os.path.join(CASES, "bad_captures.json")))
TYPICAL = next(part for part in PARTS if part["name"] == "typical")

spec = importlib.util.spec_from_file_location("production_bench", os.path.join(ROOT, "benches", "production.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDDL = 1.8


# SYNTHETIC PART

class SyntheticPart:
    """Seven comparators with their own rising and falling thresholds, read without noise."""

    def __init__(self, rising_mv, falling_mv, fault=None):
        self.rising = np.array(rising_mv) / 1000
        self.falling = np.array(falling_mv) / 1000
        self.high = np.zeros(7, dtype=bool)
        self.fault = fault or {}
        self.bursts = 0
        self.resets = 0

    def reset(self):
        self.resets += 1

    def burst(self, levels):
        self.bursts += 1
        fault = self.fault if self.fault.get("burst") == self.bursts else {}
        rising = self.rising.copy()
        if "shift_rising_mv" in fault:
            k, shift = fault["shift_rising_mv"]
            rising[k - 1] += shift / 1000
        captures = []
        for level in levels:
            self.high = np.where(self.high, level >= self.falling, level > rising)
            captures.append(Capture(level, tuple(int(bit) for bit in self.high[::-1]), False))
        index = fault.get("reading")
        if "bits" in fault:
            captures[index] = Capture(captures[index].level, tuple(fault["bits"]), False)
        if "bubble" in fault:
            captures[index] = Capture(captures[index].level, captures[index].bits, fault["bubble"])
        if "level_offset_mv" in fault:
            captures[index] = Capture(captures[index].level + fault["level_offset_mv"] / 1000, captures[index].bits, False)
        if fault.get("empty"):
            captures[index] = None
        if fault.get("drop"):
            del captures[index]
        return captures


def millivolts(values):
    return np.array(values) * 1000


# KNOWN ANSWERS

@pytest.mark.parametrize("part", PARTS, ids=[part["name"] for part in PARTS])
def test_thresholds_gaps_and_bin(part):
    tester = SyntheticPart(part["rising_mv"], part["falling_mv"])
    result = measure(tester)
    assert tester.resets == 1 and tester.bursts == 2
    assert millivolts(result.rising) == pytest.approx(part["expected_rising_mv"], abs=1e-3)
    assert millivolts(result.falling) == pytest.approx(part["expected_falling_mv"], abs=1e-3)
    assert millivolts(result.hysteresis) == pytest.approx(part["expected_hysteresis_mv"], abs=1e-3)
    assert min(millivolts(result.rising_gaps)) == pytest.approx(part["expected_rising_gap_min_mv"], abs=1e-3)
    assert min(millivolts(result.falling_gaps)) == pytest.approx(part["expected_falling_gap_min_mv"], abs=1e-3)
    assert result.levels == part["levels"]
    assert result.bin == part["bin"]


def test_smallest_gap_first_and_last():
    first = measure(SyntheticPart(PARTS[1]["rising_mv"], PARTS[1]["falling_mv"]))
    last = measure(SyntheticPart(PARTS[2]["rising_mv"], PARTS[2]["falling_mv"]))
    assert int(np.argmin(first.rising_gaps)) == 0
    assert int(np.argmin(last.rising_gaps)) == 5


def test_error_is_half_a_fine_step_at_most():
    rising = np.array(TYPICAL["rising_mv"]) + 0.37
    falling = np.array(TYPICAL["falling_mv"]) + 0.37
    result = measure(SyntheticPart(rising, falling))
    assert np.max(np.abs(millivolts(result.rising) - rising)) <= 0.5
    assert np.max(np.abs(millivolts(result.falling) - falling)) <= 0.5


# BINNING

RISING = (0.7205, 0.7805, 0.8405, 0.9005, 0.9605, 1.0205, 1.0805)


def result_with(rising=RISING, falling=RISING):
    return Result(tuple(rising), tuple(falling), 100, Limits())


def test_bin_pass_at_the_limits():
    rising = (0.700, 0.725, 0.750, 0.775, 0.800, 0.825, 0.850)
    falling = tuple(value - 0.004 for value in rising)
    assert result_with(rising, falling).bin == "pass"


@pytest.mark.parametrize("index", [0, 6])
@pytest.mark.parametrize("sign", [1, -1])
def test_hysteresis_either_sign_at_either_end(index, sign):
    falling = list(RISING)
    falling[index] -= sign * 0.0045
    result = result_with(falling=falling)
    assert result.bin == "hysteresis"
    assert result.hysteresis[index] == pytest.approx(sign * 0.0045)


@pytest.mark.parametrize("index", [0, 5])
def test_rising_gap_ahead_of_falling_gap_and_hysteresis(index):
    rising = list(RISING)
    rising[index + 1] = rising[index] + 0.020
    falling = list(rising)
    falling[index + 1] -= 0.006
    assert result_with(rising, falling).bin == "gap_rising"


@pytest.mark.parametrize("index", [0, 5])
def test_falling_gap_ahead_of_hysteresis(index):
    falling = list(RISING)
    falling[index] = falling[index + 1] - 0.020
    assert result_with(falling=falling).bin == "gap_falling"


# BAD CAPTURES

@pytest.mark.parametrize("case", BAD, ids=[case["name"] for case in BAD])
def test_bad_capture_raises(case):
    part = SyntheticPart(case.get("rising_mv", TYPICAL["rising_mv"]), case.get("falling_mv", TYPICAL["falling_mv"]), case)
    plan = Plan(max_levels=case.get("max_levels", Plan().max_levels))
    with pytest.raises(CaptureError, match=re.escape(case["error"])):
        measure(part, plan)


def test_bits_are_read_q7_first():
    assert code_count(Capture(0.8, (0, 0, 0, 0, 0, 1, 1), False)) == 2
    with pytest.raises(CaptureError, match="not a thermometer code"):
        code_count(Capture(0.8, (1, 1, 0, 0, 0, 0, 0), False))


def test_plan_needs_whole_steps():
    with pytest.raises(ValueError):
        Plan(coarse_step=0.0205)
    with pytest.raises(ValueError):
        Plan(top=1.26)


# READING PATTERN

def test_schedule_of_two_readings():
    first, second = schedule([0.70, 0.71], 10e-6, Timing(settle=2e-6, period=100e-9))
    assert first.clock_edges[0] == pytest.approx(12.0e-6)
    assert len(first.clock_edges) == 9
    assert first.strobe == pytest.approx((12.15e-6, 12.25e-6))
    assert first.sdo_samples[0] == pytest.approx(12.25e-6)
    assert first.sdo_samples[-1] == pytest.approx(12.85e-6)
    assert first.bubble_sample == pytest.approx(12.85e-6)
    assert second.pad_step == pytest.approx(12.9e-6)
    assert second.level == 0.71


def test_timing_needs_two_synchroniser_edges():
    with pytest.raises(ValueError):
        Timing(sync_edges=1)


# SIMULATED TESTER WAVEFORMS

def pulse_wave(time, starts, width, high=VDDL):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = high
    return wave


def waveforms_of(bits_of_readings, q_delay=150e-9, bubble_at=None, sdo_level=None, drop_clock=None):
    """Waveforms of a few readings, on a 1 ns grid, as the transient would give them."""
    timing = Timing(settle=1e-6, period=100e-9)
    levels = [0.70 + 0.01 * index for index in range(len(bits_of_readings))]
    readings = schedule(levels, 1e-6, timing)
    time = np.arange(0, readings[-1].end + 200e-9, 1e-9)
    pad = np.full_like(time, 0.69)
    sdo = np.zeros_like(time)
    clock_starts = []
    for reading, bits in zip(readings, bits_of_readings):
        pad[time >= reading.pad_step] = reading.level
        clock_starts += [edge for edge in reading.clock_edges if edge != drop_clock]
        for index, bit in enumerate(bits):
            edge = reading.clock_edges[timing.sync_edges + index]
            sdo[(time >= edge + 2e-9) & (time < edge + timing.period + 2e-9)] = bit * VDDL
    if sdo_level is not None:
        sdo[(time >= readings[0].sdo_samples[3] - 5e-9) & (time < readings[0].sdo_samples[3] + 5e-9)] = sdo_level
    table = {"time": time, "pad_drive": pad, "sdo": sdo,
             "clk_drive": pulse_wave(time, clock_starts, timing.period / 2),
             "strobe_drive": pulse_wave(time, [reading.strobe[0] for reading in readings], timing.period),
             "bubble": np.where(time >= bubble_at, VDDL, 0.0) if bubble_at else np.zeros_like(time)}
    for k in range(1, 8):
        table[f"q{k}"] = np.zeros_like(time)
    table["q1"][time >= readings[1].pad_step + q_delay] = VDDL
    return table, readings


def test_captures_from_waveforms():
    table, readings = waveforms_of([(0, 0, 0, 0, 0, 0, 0), (0, 0, 0, 0, 0, 1, 1)])
    captures = bench.captures_of(table, readings, VDDL)
    assert [capture.bits for capture in captures] == [(0,) * 7, (0, 0, 0, 0, 0, 1, 1)]
    assert [capture.level for capture in captures] == pytest.approx([0.70, 0.71])
    assert [capture.bubble for capture in captures] == [0, 0]
    bench.check_pattern(table, readings, VDDL)


def test_bubble_read_after_the_last_bit():
    table, readings = waveforms_of([(0,) * 7, (0, 0, 0, 0, 0, 1, 1)], bubble_at=4e-6)
    assert [capture.bubble for capture in bench.captures_of(table, readings, VDDL)] == [0, 1]


def test_sdo_between_levels_is_no_bit():
    table, readings = waveforms_of([(0,) * 7, (0,) * 7], sdo_level=VDDL / 2)
    capture = bench.captures_of(table, readings, VDDL)[0]
    assert capture.bits[3] is None
    with pytest.raises(CaptureError):
        code_count(capture)


def test_settle_time_of_each_reading():
    table, readings = waveforms_of([(0,) * 7, (0,) * 7], q_delay=150e-9)
    latest = bench.settle_times(table, readings, VDDL)
    assert latest[0] == 0.0
    assert latest[1] == pytest.approx(150e-9, abs=1.5e-9)


def test_q_edge_after_the_first_clock_fails():
    table, readings = waveforms_of([(0,) * 7, (0,) * 7], q_delay=1.3e-6)
    with pytest.raises(CaptureError, match="settle time is too short"):
        bench.settle_times(table, readings, VDDL)


def test_missing_clock_edge_fails():
    _, readings = waveforms_of([(0,) * 7, (0,) * 7])
    table, readings = waveforms_of([(0,) * 7, (0,) * 7], drop_clock=readings[1].clock_edges[4])
    with pytest.raises(bench.SimulationError, match="16 clk and 2 strobe transitions"):
        bench.check_pattern(table, readings, VDDL)


def test_crossings_both_directions():
    time = np.linspace(0, 4e-6, 401)
    wave = np.interp(time, [0, 1e-6, 2e-6, 3e-6], [0, VDDL, VDDL, 0])
    edges = bench.crossings(time, wave, VDDL / 2)
    assert edges == pytest.approx([0.5e-6, 2.5e-6])


def test_sample_outside_the_run_fails():
    table, readings = waveforms_of([(0,) * 7, (0,) * 7])
    with pytest.raises(bench.SimulationError):
        bench.sample(table, "sdo", table["time"][-1] + 1e-9)


# FILES AND LOGS

def write_wrdata(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")


def test_read_table_columns(tmp_path):
    path = tmp_path / "burst.txt"
    write_wrdata(path, ["time", "v(sdo)"], [["0", "0.0"], ["1e-9", "1.8"]])
    table = bench.read_table(path, ["sdo"])
    assert table["sdo"] == pytest.approx([0.0, 1.8])


@pytest.mark.parametrize("header, rows", [
    (["time", "v(bubble)"], [["0", "0.0"]]),
    (["time", "v(sdo)"], []),
    (["time", "v(sdo)"], [["0", "zero"]]),
    (["time", "v(sdo)"], [["0", "0.0", "1"]]),
    (["time", "v(sdo)"], [["1e-9", "0.0"], ["0", "0.0"]]),
    (["time", "v(sdo)"], [["0", "nan"]]),
], ids=["missing_column", "no_rows", "garbled_value", "long_row", "time_backwards", "not_finite"])
def test_read_table_rejects(tmp_path, header, rows):
    path = tmp_path / "burst.txt"
    write_wrdata(path, header, rows)
    with pytest.raises(bench.SimulationError):
        bench.read_table(path, ["sdo"])


DIRECT_LOG = "\n".join([f"tk{k} = {0.66 + 0.06 * k:.6e}" for k in range(1, 8)] + [f"tf{k} = {0.6597 + 0.06 * k:.6e}" for k in range(1, 8)])


def test_direct_thresholds_known_answer():
    rising, falling = bench.direct_thresholds(DIRECT_LOG)
    assert rising[0] == pytest.approx(0.72) and rising[6] == pytest.approx(1.08)
    assert falling[0] == pytest.approx(0.7197) and falling[6] == pytest.approx(1.0797)


@pytest.mark.parametrize("text", [
    DIRECT_LOG.replace("tf7", "tf8"),
    DIRECT_LOG.replace("tk3 = 8.400000e-01", "tk3 = 8.4e-0x"),
    DIRECT_LOG.replace("tk3 = 8.400000e-01", "tk3 = nan"),
    "",
], ids=["missing", "garbled", "not_finite", "empty"])
def test_direct_thresholds_reject(text):
    with pytest.raises(bench.SimulationError):
        bench.direct_thresholds(text)


def test_log_problems_are_found():
    log = ["Doing analysis at TEMP = 27.000000", "Error: measure  tx  find(AT) : out of interval",
           " meas tran tx find v(a) when v(b)=5 rise=1 failed!", "Timestep too small; time = 1e-6"]
    assert len(bench.log_errors(log)) == 2
    assert len(bench.failed_measures("\n".join(log))) == 2
    assert bench.log_errors(["tk1 = 7.2e-01", "Note: Starting dynamic gmin stepping"]) == []
