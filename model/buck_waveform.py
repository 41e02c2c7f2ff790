import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tiq_model import load  # noqa: E402

WINDOW_NS = 25.0   # the specification's delay limit


def sense_waveform(duration_ns, step_ns, centre_mv, seed):
    """SENSE of a buck's fast loop: switching ripple, load transients and noise.

    1 MHz triangular ripple of 40 mV peak to peak about the centre, a load transient every
    100 us that throws SENSE 150 mV up or down within about 300 ns and decays with 10 us,
    and 2 mV rms of noise smoothed over 5 ns.
    """
    time = np.arange(0.0, duration_ns, step_ns)
    phase = (time / 1000.0) % 1.0
    ripple = 40.0 * (np.abs(2.0 * phase - 1.0) - 0.5)
    transient = np.zeros_like(time)
    for number, start in enumerate(np.arange(50_000.0, duration_ns, 100_000.0)):
        sign = 1.0 if number % 2 == 0 else -1.0
        after = time >= start
        since = time[after] - start
        transient[after] += sign * 150.0 * (1.0 - np.exp(-since / 100.0)) * np.exp(-since / 10_000.0)
    random = np.random.default_rng(seed)
    white = random.standard_normal(len(time))
    width = max(1, int(round(5.0 / step_ns)))
    noise = np.convolve(white, np.ones(width) / np.sqrt(width), mode="same") * 2.0
    return time, centre_mv + ripple + transient + noise


def thermometer(outputs):
    count = outputs.sum(axis=0)
    expected = np.arange(outputs.shape[0])[:, None] < count[None, :]
    return count, np.all(outputs == expected, axis=0)


def wrong_codes(time, sense, outputs, thresholds, step_ns):
    """Samples whose code no ideal quantizer gave within the last WINDOW_NS, and bubbles."""
    ideal = (sense[None, :] > np.asarray(thresholds)[:, None]).sum(axis=0)
    code, valid = thermometer(outputs)
    span = int(round(WINDOW_NS / step_ns))
    low = ideal.copy()
    high = ideal.copy()
    for shift in range(1, span + 1):
        low[shift:] = np.minimum(low[shift:], ideal[:-shift])
        high[shift:] = np.maximum(high[shift:], ideal[:-shift])
    wrong = (code < low) | (code > high) | ~valid
    return wrong, ~valid, code, ideal


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("model", help="model.json written by the model bench")
    parser.add_argument("--duration-us", type=float, default=1000.0)
    parser.add_argument("--step-ns", type=float, default=0.5)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    if arguments.duration_us < 1000.0:
        raise SystemExit("the waveform must be at least 1 ms long")
    with open(arguments.model) as handle:
        parameters = json.load(handle)
    quantizer = load(parameters["quantizer"])
    temp = parameters["temp_c"]
    thresholds = quantizer.thresholds(temp)
    centre = 0.5 * (thresholds[0] + thresholds[-1])

    time, sense = sense_waveform(arguments.duration_us * 1000.0, arguments.step_ns, centre,
                                 arguments.seed)
    outputs = quantizer.code(time, sense, temp, seed=arguments.seed)
    wrong, bubbles, code, ideal = wrong_codes(time, sense, outputs, thresholds, arguments.step_ns)

    print(f"model: {arguments.model} at {temp:g} C")
    print(f"duration_us = {arguments.duration_us:g}")
    print(f"samples = {len(time)}")
    print(f"code_changes = {int(np.count_nonzero(np.diff(code)))}")
    print(f"late_fraction = {np.count_nonzero(code != ideal) / len(time):.3g}")
    print(f"wrong_samples = {int(np.count_nonzero(wrong))}")
    print(f"wrong_fraction = {np.count_nonzero(wrong) / len(time):.3g}")
    print(f"bubble_samples = {int(np.count_nonzero(bubbles))}")


if __name__ == "__main__":
    main()
