import importlib.util
import json
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
import production  # noqa: E402
from production import BINS, Capture, CaptureError, Limits, Plan, Result, Timing, measure, read_code, schedule, thermometer_count  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "production")
PARTS = json.load(open(os.path.join(CASES, "parts.json")))
BAD = json.load(open(os.path.join(CASES, "bad_captures.json")))
NO_CROSSING = json.load(open(os.path.join(CASES, "no_crossing.json")))
FAULTS = [case for case in BAD if "error" in case]
BUBBLES = [case for case in BAD if "bin" in case]
TYPICAL = next(part for part in PARTS if part["name"] == "typical")

spec = importlib.util.spec_from_file_location("production_bench", os.path.join(ROOT, "benches", "production.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDDL = 1.8


# SYNTHETIC PART

class SyntheticPart:
    """Seven comparators with their own rising and falling thresholds, read without noise.

    The bubble flag holds from the first code that is not 0..01..1 (Q7 first) until the
    next reset, as the readout's does. A stuck output holds its bit on every burst, while
    its comparator goes on switching behind it.
    """

    def __init__(self, rising_mv, falling_mv, fault=None):
        self.rising = np.array(rising_mv) / 1000
        self.falling = np.array(falling_mv) / 1000
        self.high = np.zeros(7, dtype=bool)
        self.flag = False
        self.fault = fault or {}
        self.bursts = 0
        self.resets = 0

    def reset(self):
        self.resets += 1
        self.flag = False

    def burst(self, levels):
        self.bursts += 1
        fault = self.fault if self.fault.get("burst") == self.bursts else {}
        rising = self.rising.copy()
        if "shift_rising_mv" in fault:
            k, shift = fault["shift_rising_mv"]
            rising[k - 1] += shift / 1000
        codes = []
        for level in levels:
            self.high = np.where(self.high, level >= self.falling, level > rising)
            outputs = self.high.copy()
            for k, bit in self.fault.get("stuck", []):
                outputs[k - 1] = bit
            codes.append(tuple(int(bit) for bit in outputs[::-1]))
        index = fault.get("reading")
        if "bits" in fault:
            codes[index] = tuple(fault["bits"])
        captures = []
        for level, code in zip(levels, codes):
            if all(bit in (0, 1) for bit in code) and list(code) != sorted(code):
                self.flag = True
            captures.append(Capture(level, code, self.flag))
        if "bubble" in fault:
            flagged = fault.get("bubble_reading", index)
            captures[flagged] = Capture(captures[flagged].level, captures[flagged].bits, fault["bubble"])
        if "level_offset_mv" in fault:
            captures[index] = Capture(captures[index].level + fault["level_offset_mv"] / 1000, captures[index].bits, captures[index].bubble)
        if fault.get("empty"):
            captures[index] = None
        if fault.get("drop"):
            del captures[index]
        return captures


def millivolts(values):
    return np.array(values) * 1000


def assert_thresholds(values, expected_mv):
    """Found thresholds to 1 uV of expected, and None exactly where expected is null."""
    assert [value is None for value in values] == [value is None for value in expected_mv]
    found = [(value * 1000, mv) for value, mv in zip(values, expected_mv) if value is not None]
    assert [value for value, _ in found] == pytest.approx([mv for _, mv in found], abs=1e-3)


def expand_runs(runs):
    """Levels in mV from [first, last, step] runs, each inclusive."""
    return [level for first, last, step in runs for level in range(first, last + (1 if step > 0 else -1), step)]


# KNOWN ANSWERS

@pytest.mark.parametrize("part", PARTS, ids=[part["name"] for part in PARTS])
def test_thresholds_gaps_and_bin(part):
    tester = SyntheticPart(part["rising_mv"], part["falling_mv"])
    result = measure(tester)
    assert tester.resets == 2 and tester.bursts == 2
    assert millivolts(result.rising) == pytest.approx(part["expected_rising_mv"], abs=1e-3)
    assert millivolts(result.falling) == pytest.approx(part["expected_falling_mv"], abs=1e-3)
    assert millivolts(result.hysteresis) == pytest.approx(part["expected_hysteresis_mv"], abs=1e-3)
    assert min(millivolts(result.rising_gaps)) == pytest.approx(part["expected_rising_gap_min_mv"], abs=1e-3)
    assert min(millivolts(result.falling_gaps)) == pytest.approx(part["expected_falling_gap_min_mv"], abs=1e-3)
    assert millivolts(result.bubbles) == pytest.approx(part.get("expected_bubbles_mv", []), abs=1e-3)
    assert result.levels == part["levels"]
    assert result.bin == part["bin"]


def test_crossed_pair_reads_the_bubble_code():
    crossed = next(part for part in PARTS if part["name"] == "crossed_pair")
    tester = SyntheticPart(crossed["rising_mv"], crossed["falling_mv"])
    captures = tester.burst([0.835, 0.836, 0.842])
    assert [capture.bits for capture in captures] == [(0, 0, 0, 0, 0, 1, 1), (0, 0, 0, 1, 0, 1, 1), (0, 0, 0, 1, 1, 1, 1)]
    assert [capture.bubble for capture in captures] == [False, True, True]
    result = measure(SyntheticPart(crossed["rising_mv"], crossed["falling_mv"]))
    assert millivolts(result.rising_gaps)[2] == pytest.approx(-6.0, abs=1e-3)
    assert millivolts(result.falling_gaps)[2] == pytest.approx(-4.0, abs=1e-3)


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


def result_with(rising=RISING, falling=RISING, bubbles=()):
    return Result(tuple(rising), tuple(falling), 100, Limits(), tuple(bubbles))


def test_bins_in_order_of_checking():
    assert BINS == ("no_crossing", "crossed", "bubble", "gap_rising", "gap_falling", "hysteresis", "pass")


# GUARD BAND

def test_test_limits_known_answer():
    limits = Limits()
    assert limits.gap_test(0.001) == pytest.approx(0.030, abs=1e-9)
    assert limits.hysteresis_test(0.001) == pytest.approx(0.002619, abs=1e-9)
    # a half step, not a whole one, on each reading of a gap
    assert limits.gap_test(0.002) == pytest.approx(0.031, abs=1e-9)
    assert limits.hysteresis_test(0.002) == pytest.approx(0.001619, abs=1e-9)
    assert Limits(pad_agreement=0.001).gap_test(0.001) == pytest.approx(0.028, abs=1e-9)
    assert Limits(ramp_lag=0.0).hysteresis_test(0.001) == pytest.approx(0.003, abs=1e-9)


def test_bin_pass_at_the_test_limits():
    rising = (0.700, 0.730, 0.760, 0.790, 0.820, 0.850, 0.880)
    falling = tuple(round(value - 0.002619, 9) for value in rising)
    assert result_with(rising, falling).bin == "pass"
    assert result_with(rising, tuple(value + 0.002619 for value in rising)).bin == "pass"


@pytest.mark.parametrize("ramp", ["rising", "falling"])
@pytest.mark.parametrize("index", [0, 5])
def test_gap_a_microvolt_inside_the_guard_band_fails(ramp, index):
    thresholds = {"rising": [0.700 + 0.030 * k for k in range(7)], "falling": [0.700 + 0.030 * k for k in range(7)]}
    for k in range(index + 1, 7):
        thresholds[ramp][k] -= 0.000001
    assert result_with(**thresholds).bin == f"gap_{ramp}"


@pytest.mark.parametrize("index", [0, 6])
@pytest.mark.parametrize("sign", [1, -1])
def test_hysteresis_a_microvolt_over_the_test_limit_fails(index, sign):
    falling = list(RISING)
    falling[index] -= sign * 0.002619
    assert result_with(falling=falling).bin == "pass"
    falling[index] -= sign * 0.000001
    assert result_with(falling=falling).bin == "hysteresis"


def test_plan_too_coarse_for_the_hysteresis_limit():
    with pytest.raises(ValueError, match="no hysteresis that can pass"):
        measure(SyntheticPart(TYPICAL["rising_mv"], TYPICAL["falling_mv"]), Plan(fine_step=0.004))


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


@pytest.mark.parametrize("ramp", ["rising", "falling"])
@pytest.mark.parametrize("index", [0, 5])
def test_crossed_on_either_ramp_at_either_end(ramp, index):
    thresholds = {"rising": list(RISING), "falling": list(RISING)}
    thresholds[ramp][index + 1] = thresholds[ramp][index] - 0.001
    result = result_with(**thresholds)
    assert result.bin == "crossed"
    assert getattr(result, f"{ramp}_gaps")[index] == pytest.approx(-0.001)


def test_equal_thresholds_are_a_gap_not_a_crossing():
    rising = list(RISING)
    rising[3] = rising[2]
    assert result_with(rising, rising).bin == "gap_rising"


def test_crossed_ahead_of_bubble():
    falling = list(RISING)
    falling[3] = falling[2] - 0.002
    assert result_with(falling=falling, bubbles=[falling[2]]).bin == "crossed"


@pytest.mark.parametrize("ramp", ["rising", "falling"])
@pytest.mark.parametrize("index", [0, 6])
def test_missing_threshold_ahead_of_every_other_bin(ramp, index):
    thresholds = {"rising": list(RISING), "falling": list(RISING)}
    thresholds[ramp][index] = None
    result = result_with(**thresholds)
    assert result.bin == "no_crossing"
    assert result.missing == ((index + 1, ramp),)
    assert getattr(result, f"{ramp}_gaps")[min(index, 5)] is None
    assert result.hysteresis[index] is None
    assert result.hysteresis[6 - index] == 0.0

    # the same part with a crossed pair at the other end and a bubble
    other = 6 - index
    crossed = {"rising": list(RISING), "falling": list(RISING)}
    crossed[ramp][other] += 0.070 if other == 0 else -0.070
    assert result_with(**crossed, bubbles=[0.950]).bin == "crossed"
    crossed[ramp][index] = None
    assert result_with(**crossed, bubbles=[0.950]).bin == "no_crossing"


def test_missing_on_both_ramps_listed_rising_first():
    rising, falling = list(RISING), list(RISING)
    rising[6], falling[3] = None, None
    result = result_with(rising, falling)
    assert result.missing == ((7, "rising"), (4, "falling"))
    assert result.rising_gaps[5] is None and result.rising_gaps[4] == pytest.approx(0.060)
    assert result.falling_gaps[2] is None and result.falling_gaps[3] is None


@pytest.mark.parametrize("ramp", ["rising", "falling"])
def test_bubble_ahead_of_gaps_and_hysteresis(ramp):
    thresholds = {"rising": list(RISING), "falling": list(RISING)}
    thresholds[ramp][4] = thresholds[ramp][3] + 0.010
    thresholds["falling"][6] -= 0.006
    assert result_with(**thresholds).bin == f"gap_{ramp}"
    assert result_with(**thresholds, bubbles=[0.950]).bin == "bubble"


# CAPTURES WITH A FAULT

@pytest.mark.parametrize("case", FAULTS, ids=[case["name"] for case in FAULTS])
def test_tester_fault_raises(case):
    part = SyntheticPart(case.get("rising_mv", TYPICAL["rising_mv"]), case.get("falling_mv", TYPICAL["falling_mv"]), case)
    plan = Plan(max_levels=case.get("max_levels", Plan().max_levels))
    with pytest.raises(CaptureError, match=re.escape(case["error"])):
        measure(part, plan)


@pytest.mark.parametrize("case", BUBBLES, ids=[case["name"] for case in BUBBLES])
def test_bubble_bins_with_every_threshold(case):
    part = SyntheticPart(TYPICAL["rising_mv"], TYPICAL["falling_mv"], case)
    result = measure(part)
    assert millivolts(result.rising) == pytest.approx(case["expected_rising_mv"], abs=1e-3)
    assert millivolts(result.falling) == pytest.approx(case["expected_falling_mv"], abs=1e-3)
    assert millivolts(result.bubbles) == pytest.approx(case["expected_bubbles_mv"], abs=1e-3)
    assert result.levels == case["levels"]
    assert result.bin == case["bin"]


# PARTS WITH NO CROSSING

@pytest.mark.parametrize("case", NO_CROSSING, ids=[case["name"] for case in NO_CROSSING])
def test_part_without_a_crossing_bins_with_every_threshold_found(case):
    tester = SyntheticPart(case["rising_mv"], case["falling_mv"], case)
    result = measure(tester)
    assert_thresholds(result.rising, case["expected_rising_mv"])
    assert_thresholds(result.falling, case["expected_falling_mv"])
    assert millivolts(result.bubbles) == pytest.approx(expand_runs(case["expected_bubble_runs_mv"]), abs=1e-3)
    missing = [(k, ramp) for ramp in ("rising", "falling")
               for k, value in enumerate(case[f"expected_{ramp}_mv"], 1) if value is None]
    assert list(result.missing) == missing
    assert result.levels == case["levels"]
    assert tester.bursts == case["bursts"] and tester.resets == case["bursts"]
    assert result.bin == case["bin"]


def test_stuck_low_q4_reads_bubbles_above_t5_only():
    case = next(case for case in NO_CROSSING if case["name"] == "q4_stuck_low")
    tester = SyntheticPart(case["rising_mv"], case["falling_mv"], case)
    captures = tester.burst([0.950, 0.955, 0.965])
    assert [capture.bits for capture in captures] == [(0, 0, 0, 0, 1, 1, 1), (0, 0, 0, 0, 1, 1, 1), (0, 0, 1, 0, 1, 1, 1)]
    assert [capture.bubble for capture in captures] == [False, False, True]


# BRACKETS OF ONE RAMP

LEVELS = [round(0.600 + 0.020 * index, 6) for index in range(12)]


def ramp_codes(steps, rising=True):
    """Codes (Q1 first) in which Q_k reads its after value from reading steps[k - 1] on."""
    after = 1 if rising else 0
    return [tuple(after if index >= step else 1 - after for step in steps) for index in range(len(LEVELS))]


def test_tie_between_two_steps_spans_both():
    codes = ramp_codes([2, 3, 6, 7, 8, 9, 10])
    codes[3] = (0,) + codes[3][1:]
    brackets = production.brackets(LEVELS, codes, True)
    assert brackets[0] == pytest.approx((0.620, 0.680))
    assert brackets[1] == pytest.approx((0.640, 0.660))
    with pytest.raises(CaptureError, match="T1 crosses between 620.000 and 680.000 mV, more than a 20.000 mV step apart"):
        production.brackets(LEVELS, codes, True, 0.020)


@pytest.mark.parametrize("rising", [True, False])
def test_bracket_follows_its_own_bit(rising):
    levels = LEVELS if rising else LEVELS[::-1]
    codes = ramp_codes([1, 2, 4, 5, 7, 9, 11], rising)
    brackets = production.brackets(levels, codes, rising, 0.020)
    assert brackets[0] == pytest.approx((levels[0], levels[1]))
    assert brackets[6] == pytest.approx((levels[10], levels[11]))


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("k", [1, 7])
@pytest.mark.parametrize("step", [0, 12])
def test_crossing_at_either_end_of_the_ramp_is_none(rising, k, step):
    steps = [1, 2, 4, 5, 7, 9, 11]
    steps[k - 1] = step
    levels = LEVELS if rising else LEVELS[::-1]
    brackets = production.brackets(levels, ramp_codes(steps, rising), rising, 0.020)
    assert brackets[k - 1] is None
    other = 7 - k
    assert brackets[other] == pytest.approx((levels[steps[other] - 1], levels[steps[other]]))
    assert production.thresholds(levels, ramp_codes(steps, rising), rising, 0.020)[k - 1] is None


def test_tie_with_an_end_of_the_ramp_is_none():
    codes = ramp_codes([2, 3, 6, 7, 8, 9, 10])
    codes[0] = (1, 0, 0, 0, 0, 0, 0)
    codes[1] = (0, 1, 0, 0, 0, 0, 0)
    brackets = production.brackets(LEVELS, codes, True)
    assert brackets[0] is None
    assert brackets[1] == pytest.approx((0.600, 0.660))


@pytest.mark.parametrize("rising", [True, False])
def test_fine_ramp_may_miss_only_a_comparator_that_started_across(rising):
    levels = LEVELS if rising else LEVELS[::-1]
    pairs = [(levels[step - 1], levels[step]) for step in (1, 2, 4, 5, 7, 9, 11)]
    opposite = pairs[:6] + [None]
    started = ramp_codes([1, 2, 4, 5, 7, 9, 0], rising)
    never = ramp_codes([1, 2, 4, 5, 7, 9, 12], rising)
    fine = production.procedure.fine_thresholds
    assert fine(levels, started, rising, pairs, opposite, 0.020)[6] is None
    assert fine(levels, started, rising, pairs, opposite, 0.020)[5] == pytest.approx((levels[8] + levels[9]) / 2)
    with pytest.raises(CaptureError, match="T7 crosses the coarse ramp"):
        fine(levels, never, rising, pairs, opposite, 0.020)
    with pytest.raises(CaptureError, match="T7 crosses the coarse ramp"):
        fine(levels, started, rising, pairs, pairs, 0.020)


def test_bits_are_read_q7_first():
    code = read_code(Capture(0.8, (0, 0, 0, 0, 0, 1, 1), False))
    assert code == (1, 1, 0, 0, 0, 0, 0)
    assert thermometer_count(code) == 2
    assert thermometer_count(read_code(Capture(0.8, (1, 1, 0, 0, 0, 0, 0), False))) is None
    assert thermometer_count(read_code(Capture(0.8, (0, 0, 0, 1, 0, 1, 1), True))) is None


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
        read_code(capture)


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


def burst_rows(stop=2e-6, step=50e-9):
    """Rows of time and v(sdo), 0 V then 1.8 V from halfway."""
    return [[f"{time:.6e}", "1.8" if time >= stop / 2 else "0.0"] for time in np.arange(0, stop + step / 2, step)]


def test_read_table_columns(tmp_path):
    path = tmp_path / "burst.txt"
    write_wrdata(path, ["time", "v(sdo)"], burst_rows())
    table = bench.read_table(path, ["sdo"], 0.0, 2e-6)
    assert len(table["time"]) == 41
    assert table["sdo"][0] == 0.0 and table["sdo"][20] == 1.8 and table["sdo"][-1] == 1.8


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
        bench.read_table(path, ["sdo"], 0.0, 0.0)


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "burst.txt"
    write_wrdata(path, ["time", "v(sdo)"], burst_rows())
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(bench.SimulationError):
        bench.read_table(path, ["sdo"], 0.0, 2e-6)
    path.write_text(text[:text.rindex("\n", 0, len(text) // 2) + 1])
    with pytest.raises(bench.SimulationError, match="must cover 0.000 to 2.000 us"):
        bench.read_table(path, ["sdo"], 0.0, 2e-6)


def test_table_that_starts_late_fails(tmp_path):
    path = tmp_path / "burst.txt"
    write_wrdata(path, ["time", "v(sdo)"], burst_rows()[2:])
    with pytest.raises(bench.SimulationError, match="runs from 0.100 to 2.000 us"):
        bench.read_table(path, ["sdo"], 0.0, 2e-6)


def test_thinned_table_fails(tmp_path):
    path = tmp_path / "burst.txt"
    rows = burst_rows(step=100e-9)
    write_wrdata(path, ["time", "v(sdo)"], rows)
    assert len(bench.read_table(path, ["sdo"], 0.0, 2e-6)["time"]) == 21
    write_wrdata(path, ["time", "v(sdo)"], rows[:10] + rows[11:])
    with pytest.raises(bench.SimulationError, match="20 rows, with 200.0 ns between the rows at 0.900 and 1.100 us"):
        bench.read_table(path, ["sdo"], 0.0, 2e-6)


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


class Finished:
    """A direct run that has already ended with the given exit status."""

    def __init__(self, status):
        self.returncode = status

    def wait(self):
        return self.returncode


def test_direct_run_exit_status(tmp_path):
    (tmp_path / "direct.log").write_text(DIRECT_LOG + "\n")
    rising, falling = bench.run_direct(Finished(0), tmp_path)
    assert rising[2] == pytest.approx(0.84) and falling[2] == pytest.approx(0.8397)
    with pytest.raises(bench.SimulationError, match="exited with code 1"):
        bench.run_direct(Finished(1), tmp_path)


def test_direct_run_with_a_failed_measure_fails(tmp_path):
    log = [line for line in DIRECT_LOG.splitlines() if not line.startswith("tf4")]
    (tmp_path / "direct.log").write_text("\n".join(log + [" meas tran tf4 find v(sense_drive) when q_edge4=0 fall=1 from=212u failed!"]))
    with pytest.raises(bench.SimulationError, match="no tf4"):
        bench.run_direct(Finished(0), tmp_path)
