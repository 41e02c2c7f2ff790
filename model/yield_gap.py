import argparse
import json
import math

import numpy as np

LIMIT_MV = 25.0


def draw(record, parts, seed):
    """Smallest adjacent gap of each drawn part, in mV.

    Each threshold is its mean, plus its share of a common VREG error, plus an independent
    remainder whose variance is what VREG leaves of the recorded variance.
    """
    gaps = np.asarray(record["gap_mean_mv"], dtype=float)
    sigma = np.asarray(record["threshold_sigma_mv"], dtype=float)
    gain = np.asarray(record["vreg_gain"], dtype=float)
    vreg_sigma = float(record["vreg_sigma_mv"])
    if len(gaps) != 6 or len(sigma) != 7 or len(gain) != 7:
        raise ValueError("the record needs 6 gap means, 7 sigmas and 7 VREG gains")
    own = sigma ** 2 - (gain * vreg_sigma) ** 2
    if np.any(own <= 0) or vreg_sigma <= 0:
        raise ValueError("VREG explains more than the recorded spread of a threshold")
    means = np.concatenate([[0.0], np.cumsum(gaps)])
    random = np.random.default_rng(seed)
    vreg = vreg_sigma * random.standard_normal((parts, 1))
    thresholds = means + gain * vreg + np.sqrt(own) * random.standard_normal((parts, 7))
    return np.diff(thresholds, axis=1).min(axis=1), means, own, gain, vreg_sigma


def normal_tail(mean, sigma):
    """Probability that a normal gap falls below the limit."""
    return 0.5 * math.erfc((mean - LIMIT_MV) / (sigma * math.sqrt(2)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--parts", type=int, default=200000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    if arguments.parts < 100000:
        raise SystemExit("draw 100,000 parts or more")
    with open(arguments.record) as handle:
        record = json.load(handle)
    smallest, means, own, gain, vreg_sigma = draw(record, arguments.parts, arguments.seed)

    failing = int(np.count_nonzero(smallest < LIMIT_MV))
    print(f"record: {record['run']} ({record['date']})")
    print(f"parts = {arguments.parts}")
    print(f"seed = {arguments.seed}")
    print(f"smallest_gap_min_mv = {smallest.min():.2f}")
    print(f"smallest_gap_mean_mv = {smallest.mean():.2f}")
    print(f"below_limit = {failing}")
    if failing:
        print(f"probability = {failing / arguments.parts:.3g}")
    else:
        # no failing part: the 95% upper bound of a zero count
        print(f"probability_upper_95 = {3.0 / arguments.parts:.3g}")
    tails = []
    for index in range(6):
        sigma = math.sqrt(own[index] + own[index + 1]
                          + ((gain[index + 1] - gain[index]) * vreg_sigma) ** 2)
        tails.append(normal_tail(means[index + 1] - means[index], sigma))
        print(f"gap{index + 1}_sigma_mv = {sigma:.2f}")
    print(f"probability_normal_tails = {sum(tails):.3g}")


if __name__ == "__main__":
    main()
