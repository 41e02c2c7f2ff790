import json
import os
import subprocess
import sys
from dataclasses import asdict

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
from tiq_model import (COMPARATORS, ModelInputError, Quantizer, comparator_from,  # noqa: E402
                       figure, rail_from, read_figures)

SLOPES = (0.1, 0.05)         # mV/ns; the first is the whole-circuit ramp's
OVERDRIVES = (5, 10, 20, 50)  # mV
VREG_DELTA_MV = 20.0
MARGIN_MV = 60.0             # ramp span past T1 and T7
WINDOW_MV = (500.0, 1300.0)  # the static sweeps' span
WIDE_MV = (300.0, 1600.0)    # where a threshold may lie at the other temperatures
TEMPERATURES = (-40.0, 27.0, 125.0)


# NGSPICE

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run this under signoff")
    return value


def simulate(name, title, includes, settings):
    """Write a deck and its settings in the run folder, run ngspice, return its figures."""
    folder = environment("SIGNOFF_DIR")
    with open(os.path.join(folder, "model_settings.ctl"), "w") as handle:
        for key, value in settings.items():
            if isinstance(value, (list, tuple)):
                value = "( " + " ".join(f"{item:g}" for item in value) + " )"
            elif isinstance(value, float):
                value = f"{value:.6g}"
            handle.write(f"set {key} = {value}\n")
    deck = os.path.join(folder, f"{name}.cir")
    with open(deck, "w") as handle:
        handle.write(title + "\n")
        for path in [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")] + includes:
            handle.write(f".include {path}\n")
        handle.write(".end\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise SystemExit(f"model: ngspice failed on {name} (exit {status}), see {log}")
    return read_figures(text)


def design_rail(temp):
    """The rail's design value in V, 1.80 V at 27 C falling 1.24 mV/K."""
    return 1.80 - 1.24e-3 * (temp - 27)


def bench(name):
    return os.path.join(ROOT, "benches", "model", f"{name}.spice")


# MODEL ROW

def main():
    temp = float(environment("SIGNOFF_TEMP"))
    # the other two of -40, 27 and 125 C, or both ends where the corner sits between them
    temps_other = [other for other in TEMPERATURES if other != temp]
    if len(temps_other) != 2:
        temps_other = [TEMPERATURES[0], TEMPERATURES[-1]]
    vreg_bench = design_rail(temp)
    rails_other = [design_rail(other) for other in temps_other]

    # BLOCKS
    # The static thresholds place the rail's input levels, the steps and the ramps' span.
    static_figures = simulate("static", "TIQ model, bank alone on a bench rail", [bench("static")],
                              {"vreg_bench": vreg_bench, "vreg_delta": VREG_DELTA_MV / 1000,
                               "temp_bench": temp, "temps_other": temps_other,
                               "rails_other": rails_other})
    rises = [figure(static_figures, f"static_rise{index}_mv", *WINDOW_MV)
             for index in range(1, COMPARATORS + 1)]
    falls = [figure(static_figures, f"static_fall{index}_mv", *WINDOW_MV)
             for index in range(1, COMPARATORS + 1)]
    if rises != sorted(rises):
        raise ModelInputError("the static thresholds are out of order")
    ramp_low = (rises[0] - MARGIN_MV) / 1000
    ramp_high = (rises[-1] + MARGIN_MV) / 1000
    rail_figures = simulate("rail", "TIQ model, regulator with the bank", [bench("rail")],
                            {"levels": [level / 1000 for level in rises],
                             "temp_bench": temp, "temps_other": temps_other})
    ramp_figures = simulate("comparator", "TIQ model, comparators on a bench rail",
                            [bench("comparator")],
                            {"vreg_bench": vreg_bench, "slopes": SLOPES, "overdrives": OVERDRIVES,
                             "ramp_low": ramp_low, "ramp_high": ramp_high,
                             "rises": [level / 1000 for level in rises],
                             "falls": [level / 1000 for level in falls]})
    comparator_figures = dict(static_figures, **ramp_figures)
    context = {"window_low_mv": WINDOW_MV[0], "window_high_mv": WINDOW_MV[1],
               "vreg_mv": 1000 * vreg_bench, "vreg_delta_mv": VREG_DELTA_MV,
               "temp_c": temp, "temps_other_c": temps_other,
               "rails_other_mv": [1000 * rail for rail in rails_other],
               "wide_low_mv": WIDE_MV[0], "wide_high_mv": WIDE_MV[1]}
    quantizer = Quantizer(
        [comparator_from(comparator_figures, index, context, SLOPES, OVERDRIVES)
         for index in range(1, COMPARATORS + 1)],
        rail_from(rail_figures, rises, temp, temps_other))

    # WHOLE CIRCUIT
    whole = simulate("ramp", "TIQ model, whole-circuit ramp",
                     [os.path.join(ROOT, "ip", "tiq_window.spice"),
                      os.path.join(ROOT, "benches", "fixture.spice"), bench("ramp")],
                     {"slope": SLOPES[0], "ramp_low": ramp_low, "ramp_high": ramp_high})

    # COMPARISON
    errors = []
    for rising, side in ((True, "rise"), (False, "fall")):
        predicted = quantizer.thresholds(temp, SLOPES[0], rising)
        for index in range(1, COMPARATORS + 1):
            measured = figure(whole, f"whole_{side}{index}_mv", ramp_low * 1000, ramp_high * 1000)
            error = predicted[index - 1] - measured
            errors.append(abs(error))
            print(f"model_{side}{index}_mv = {predicted[index - 1]:.3f}")
            print(f"ramp_{side}{index}_mv = {measured:.3f}")
            print(f"error_{side}{index}_mv = {error:.3f}")
    for index, comparator in enumerate(quantizer.comparators, start=1):
        print(f"lag{index}_mv = {comparator.lag(SLOPES[0]):.3f}")
        print(f"delay{index}_20mv_ns = {comparator.delay(20):.3f}")
        print(f"noise{index}_mv = {comparator.noise_mv:.4f}")
    with open(os.path.join(environment("SIGNOFF_DIR"), "model.json"), "w") as handle:
        json.dump({"temp_c": temp, "quantizer": asdict(quantizer)}, handle, indent=1)
    print(f"error_max_mv = {max(errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except ModelInputError as error:
        raise SystemExit(f"model: {error}")
