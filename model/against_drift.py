import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tiq_model import COMPARATORS, ModelInputError, figure, load, read_figures  # noqa: E402

TEMPERATURES = (("m40", -40.0), ("27", 27.0), ("125", 125.0))


def differences(quantizer, figures):
    """Model minus drift bench, mV, for each temperature and comparator."""
    result = {}
    for tag, temp in TEMPERATURES:
        predicted = quantizer.thresholds(temp)
        result[temp] = [predicted[index] - figure(figures, f"t{index + 1}_{tag}_mv", 300, 1600)
                        for index in range(COMPARATORS)]
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("model", help="model.json written by the model bench at a corner")
    parser.add_argument("drift", help="run.log of the drift bench at the same corner")
    arguments = parser.parse_args()
    with open(arguments.model) as handle:
        quantizer = load(json.load(handle)["quantizer"])
    with open(arguments.drift) as handle:
        figures = read_figures(handle.read())
    try:
        table = differences(quantizer, figures)
    except ModelInputError as error:
        sys.exit(f"against_drift: {error}")
    for temp, values in table.items():
        print(f"error_max_mv_at_{temp:g}C = {max(abs(value) for value in values):.3f}")


if __name__ == "__main__":
    main()
