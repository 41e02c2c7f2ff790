import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import tiq_model  # noqa: E402
from tiq_model import (Comparator, ModelInputError, Quantizer, Rail, comparator_from,  # noqa: E402
                       fit_delay, read_figures, rail_from, switching)


def comparator(**changes):
    values = dict(rise_mv=900.0, fall_mv=899.0, rail_mv=1800.0, temp_c=27.0, rail_gain=0.5,
                  temps_c=(27.0, -40.0, 125.0), temp_rails_mv=(1800.0, 1883.08, 1678.48),
                  temp_shift_mv=(0.0, -20.0, 30.0), slopes=(0.1, 0.05), lag_rise_mv=(1.6, 1.0), lag_fall_mv=(2.0, 1.0),
                  delay_up=(2.0, 80.0), delay_down=(3.0, 100.0), noise_mv=0.05)
    values.update(changes)
    return Comparator(**values)


# EQUATIONS

def test_static_threshold_follows_rail_and_temperature():
    part = comparator()
    assert part.static(1820.0, 27.0) == pytest.approx(910.0)
    # at another temperature the rail gain counts from the rail's design value there
    assert part.static(1678.48, 125.0) == pytest.approx(930.0)
    assert part.static(1688.48, 125.0) == pytest.approx(935.0)
    assert part.static(1863.08, -40.0, rising=False) == pytest.approx(899.0 - 20.0 - 10.0)
    # between the three temperatures, on the parabola through them
    shift = tiq_model.through((27.0, -40.0, 125.0), (0.0, -20.0, 30.0), 76.0)
    rail = tiq_model.through((27.0, -40.0, 125.0), (1800.0, 1883.08, 1678.48), 76.0)
    assert part.static(rail, 76.0) == pytest.approx(900.0 + shift)


def test_parabola_through_three_points():
    # y = 2 + 3 x - x^2
    xs = (-1.0, 0.5, 4.0)
    ys = tuple(2 + 3 * x - x * x for x in xs)
    assert tiq_model.through(xs, ys, 2.0) == pytest.approx(4.0)
    assert tiq_model.through(xs, ys, -3.0) == pytest.approx(-16.0)
    assert tiq_model.through(xs[::-1], ys[::-1], 2.0) == pytest.approx(4.0)


def test_lag_is_the_measured_value_at_each_measured_slope():
    part = comparator()
    assert part.lag(0.1) == pytest.approx(1.6)
    assert part.lag(0.05) == pytest.approx(1.0)
    assert part.lag(0.1, rising=False) == pytest.approx(2.0)
    assert part.lag(0.0) == 0.0


def test_lag_scales_with_slope_as_a_power_law():
    part = comparator()
    exponent = math.log(1.6 / 1.0) / math.log(2.0)
    assert part.lag(0.2) == pytest.approx(1.6 * 2.0 ** exponent)
    # doubling the slope does not double the lag, as slope times step delay would
    assert part.lag(0.2) < 2 * part.lag(0.1)
    falling = comparator(lag_fall_mv=(2.0, 1.0))
    assert falling.lag(0.025, rising=False) == pytest.approx(0.5)


def test_ramp_threshold_lags_on_both_sides():
    part = comparator()
    assert part.threshold(1800.0, 27.0, 0.1, rising=True) == pytest.approx(901.6)
    assert part.threshold(1800.0, 27.0, 0.1, rising=False) == pytest.approx(897.0)


def test_delay_equation_and_fit():
    part = comparator()
    assert part.delay(20.0) == pytest.approx(6.0)
    assert part.delay(20.0, rising=False) == pytest.approx(8.0)
    overdrives = [5.0, 10.0, 20.0, 50.0]
    fixed, integral = fit_delay(overdrives, [2.5 + 60.0 / value for value in overdrives])
    assert fixed == pytest.approx(2.5)
    assert integral == pytest.approx(60.0)
    with pytest.raises(ModelInputError):
        fit_delay([20.0, 20.0], [5.0, 5.0])
    with pytest.raises(ModelInputError):
        fit_delay(overdrives, [2.0 - 10.0 / value for value in overdrives])
    with pytest.raises(ValueError):
        part.delay(0.0)


def test_rail_interpolates_and_follows_temperature():
    rail = Rail((700.0, 800.0, 900.0), (1801.0, 1803.0, 1802.0), 27.0, (27.0, -40.0, 125.0),
                (0.0, 83.1, -121.5))
    assert rail.vreg(750.0, 27.0) == pytest.approx(1802.0)
    assert rail.vreg(900.0, 125.0) == pytest.approx(1802.0 - 121.5)
    assert rail.vreg(900.0, -40.0) == pytest.approx(1802.0 + 83.1)


def test_quantizer_uses_the_rail_at_each_threshold():
    rail = Rail((800.0, 1000.0), (1810.0, 1830.0), 27.0, (27.0, -40.0, 125.0), (0.0, 0.0, 0.0))
    part = comparator(rail_gain=0.5, lag_rise_mv=(1.0, 0.5), lag_fall_mv=(1.0, 0.5))
    model = Quantizer([part], rail)
    # VREG at 900 mV is 1820 mV, so the static threshold is 900 + 0.5 * 20 = 910 mV, where
    # VREG is 1821 mV: the fixed point is 900 + 0.5 * (1810 + 0.1 (T - 800) - 1800)
    expected = (900.0 + 0.5 * (10.0 - 80.0)) / (1 - 0.05)
    assert model.thresholds(27.0)[0] == pytest.approx(expected, abs=1e-3)
    # a 1 mV lag lifts VREG by 0.1 mV as well
    assert model.thresholds(27.0, 0.1)[0] == pytest.approx((865.0 + 1.0) / 0.95, abs=1e-3)


def test_switching_waits_for_the_integral_and_the_fixed_delay():
    time = np.arange(0.0, 100.0, 0.1)
    step = np.where(time >= 10.0, 920.0, 880.0)
    output = switching(time, step, 900.0, 899.0, (2.0, 80.0), (3.0, 100.0))
    first_high = time[np.argmax(output)]
    # 80 mV ns at 20 mV overdrive is 4 ns, then 2 ns more
    assert first_high == pytest.approx(16.0, abs=0.15)
    pulse = np.where((time >= 10.0) & (time < 50.0), 920.0, 880.0)
    output = switching(time, pulse, 900.0, 899.0, (2.0, 80.0), (3.0, 100.0))
    assert not output[time < 15.0].any()
    assert output[(time > 17.0) & (time < 50.0)].all()
    last_high = time[np.where(output)[0][-1]]
    # falling overdrive 19 mV: 100 / 19 + 3 ns after 50 ns, to within two samples
    assert last_high == pytest.approx(50.0 + 100.0 / 19.0 + 3.0, abs=0.25)


# BLOCK RESULTS

CONTEXT = {"window_low_mv": 500.0, "window_high_mv": 1300.0, "vreg_mv": 1800.0,
           "vreg_delta_mv": 20.0, "temp_c": 27.0, "temps_other_c": (-40.0, 125.0),
           "rails_other_mv": (1883.08, 1678.48), "wide_low_mv": 300.0, "wide_high_mv": 1600.0}


def figures_for(index=1):
    figures = {f"static_rise{index}_mv": 900.0, f"static_fall{index}_mv": 899.5,
               f"rail_plus{index}_mv": 910.0, f"rail_minus{index}_mv": 890.0,
               f"temp1_rise{index}_mv": 870.0, f"temp2_rise{index}_mv": 950.0,
               f"noise{index}_uv": 50.0,
               f"ramp1_rise{index}_mv": 901.6, f"ramp1_fall{index}_mv": 897.5,
               f"ramp2_rise{index}_mv": 901.0, f"ramp2_fall{index}_mv": 898.5}
    for overdrive in (5, 10, 20, 50):
        figures[f"delay_up{index}_{overdrive}_ns"] = 2.0 + 80.0 / overdrive
        figures[f"delay_down{index}_{overdrive}_ns"] = 3.0 + 100.0 / overdrive
    return figures


def test_comparator_from_block_results():
    part = comparator_from(figures_for(), 1, CONTEXT, (0.1, 0.05), (5, 10, 20, 50))
    assert part.rail_gain == pytest.approx(0.5)
    assert part.temps_c == (27.0, -40.0, 125.0)
    assert part.temp_rails_mv == (1800.0, 1883.08, 1678.48)
    assert part.temp_shift_mv == pytest.approx((0.0, -30.0, 50.0))
    assert part.lag_rise_mv == pytest.approx((1.6, 1.0))
    assert part.lag_fall_mv == pytest.approx((2.0, 1.0))
    assert part.delay_up == pytest.approx((2.0, 80.0))
    assert part.delay_down == pytest.approx((3.0, 100.0))
    assert part.noise_mv == pytest.approx(0.05)


@pytest.mark.parametrize("name", ["static_rise1_mv", "rail_minus1_mv", "ramp2_fall1_mv",
                                  "delay_down1_20_ns", "noise1_uv"])
def test_missing_block_result_fails(name):
    figures = figures_for()
    del figures[name]
    with pytest.raises(ModelInputError, match=name):
        comparator_from(figures, 1, CONTEXT, (0.1, 0.05), (5, 10, 20, 50))


@pytest.mark.parametrize("name, value", [("static_rise1_mv", -1.0), ("temp2_rise1_mv", math.nan),
                                         ("rail_plus1_mv", 870.0), ("ramp1_rise1_mv", 899.0)])
def test_garbled_block_result_fails(name, value):
    figures = figures_for()
    figures[name] = value
    with pytest.raises(ModelInputError):
        comparator_from(figures, 1, CONTEXT, (0.1, 0.05), (5, 10, 20, 50))


def test_log_with_a_garbled_number_fails():
    assert read_figures("a_mv = 1.5\nDoing analysis\nb = 2\n") == {"a_mv": 1.5, "b": 2.0}
    with pytest.raises(ModelInputError):
        read_figures("gain4 = \n")
    with pytest.raises(ModelInputError):
        read_figures("vreg3_mv = 1.8.0\n")


def test_rail_from_block_results():
    levels = [720.0 + 60.0 * index for index in range(7)]
    figures = {f"vreg{index}_mv": 1800.0 + index for index in range(1, 8)}
    figures["vreg_temp1_mv"] = 1804.0 + 83.0
    figures["vreg_temp2_mv"] = 1804.0 - 122.0
    rail = rail_from(figures, levels, 27.0, (-40.0, 125.0))
    assert rail.temp_shift_mv == pytest.approx((0.0, 83.0, -122.0))
    assert rail.vreg(750.0, 27.0) == pytest.approx(1801.5)
    assert rail.vreg(900.0, 125.0) == pytest.approx(1804.0 - 122.0)
    del figures["vreg5_mv"]
    with pytest.raises(ModelInputError, match="vreg5_mv"):
        rail_from(figures, levels, 27.0, (-40.0, 125.0))
    with pytest.raises(ModelInputError):
        rail_from({**figures, "vreg5_mv": 1805.0}, levels[::-1], 27.0, (-40.0, 125.0))
    with pytest.raises(ModelInputError, match="vreg_temp2_mv"):
        rail_from({key: value for key, value in figures.items() if key != "vreg_temp2_mv"}
                  | {"vreg5_mv": 1805.0}, levels, 27.0, (-40.0, 125.0))


# RECORDED RUNS

def test_gap_yield_draw_matches_the_normal_tail():
    import yield_gap
    record = {"gap_mean_mv": [40.0] * 6, "threshold_sigma_mv": [3.0] * 7,
              "vreg_gain": [0.5] * 7, "vreg_sigma_mv": 2.0}
    smallest, *_ = yield_gap.draw(record, 200000, 1)
    own = 9.0 - 1.0
    single = yield_gap.normal_tail(40.0, math.sqrt(2 * own))
    # six gaps, nearly independent at this tail
    assert np.count_nonzero(smallest < 25.0) / 200000 == pytest.approx(6 * single, rel=0.25)
    record["vreg_sigma_mv"] = 7.0
    with pytest.raises(ValueError):
        yield_gap.draw(record, 1000, 1)
    with pytest.raises(ValueError):
        yield_gap.draw({**record, "vreg_sigma_mv": 2.0, "gap_mean_mv": [40.0] * 5}, 1000, 1)


def test_wrong_codes_count_bubbles_and_codes_outside_the_window():
    import buck_waveform
    time = np.arange(0.0, 200.0, 0.5)
    sense = np.where(time >= 50.0, 850.0, 750.0)
    thresholds = [720.0 + 60.0 * index for index in range(7)]
    ideal = (sense[None, :] > np.asarray(thresholds)[:, None])
    late = np.repeat(ideal[:, :1], len(time), axis=1)
    late[:, 40:] = ideal[:, :-40]          # 20 ns late: inside the window
    wrong, bubbles, *_ = buck_waveform.wrong_codes(time, sense, late, thresholds, 0.5)
    assert not wrong.any() and not bubbles.any()
    later = np.repeat(ideal[:, :1], len(time), axis=1)
    later[:, 60:] = ideal[:, :-60]         # 30 ns late: 5 ns outside it
    wrong, *_ = buck_waveform.wrong_codes(time, sense, later, thresholds, 0.5)
    assert np.count_nonzero(wrong) == 10
    bubbled = ideal.copy()
    bubbled[1, 150:152] = False
    wrong, bubbles, *_ = buck_waveform.wrong_codes(time, sense, bubbled, thresholds, 0.5)
    assert np.count_nonzero(bubbles) == 2 and np.count_nonzero(wrong) == 2


def test_model_against_drift_bench():
    import against_drift
    rail = Rail((800.0, 1000.0), (1800.0, 1800.0), 27.0, (27.0, -40.0, 125.0),
                (0.0, 83.08, -121.52))
    parts = [comparator(rise_mv=720.0 + 60.0 * index, rail_gain=0.0) for index in range(7)]
    model = Quantizer(parts, rail)
    figures = {}
    for tag, shift in (("m40", -20.0), ("27", 0.0), ("125", 30.0)):
        for index in range(7):
            figures[f"t{index + 1}_{tag}_mv"] = 720.0 + 60.0 * index + shift
    figures["t7_125_mv"] += 2.0
    table = against_drift.differences(model, figures)
    assert max(abs(value) for value in table[-40.0]) == pytest.approx(0.0, abs=1e-9)
    assert table[125.0][6] == pytest.approx(-2.0)
    del figures["t3_m40_mv"]
    with pytest.raises(ModelInputError, match="t3_m40_mv"):
        against_drift.differences(model, figures)
