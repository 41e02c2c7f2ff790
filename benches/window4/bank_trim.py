import os
import sys

import numpy as np

COMPARATORS = 15
CODES = np.arange(-64, 64)


def nominal(k):
    return 0.69 + (k - 1) * 0.03


# TABLE

def read_switching_points(path):
    """Switching points in volts, one row per code from -64 to 63, one column per comparator."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    columns = ["v(code)"] + [f"v(in{k})" for k in range(1, COMPARATORS + 1)]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: columns missing: {', '.join(missing)}")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: a row does not match the header")
    data = np.array(rows, dtype=float)
    if data.shape[0] != len(CODES):
        raise ValueError(f"{path}: {data.shape[0]} rows, {len(CODES)} codes expected")
    codes = data[:, header.index("v(code)")]
    if not np.array_equal(codes, CODES):
        raise ValueError(f"{path}: the codes are not -64..63 in order")
    points = np.stack([data[:, header.index(f"v(in{k})")] for k in range(1, COMPARATORS + 1)], axis=1)
    if not np.all(np.isfinite(points)) or np.any(points <= 0) or np.any(points >= 1.8):
        raise ValueError(f"{path}: a switching point is not a voltage inside the rail")
    return points


# FIGURES

def figures(points):
    zero = list(CODES).index(0)
    steps = np.diff(points, axis=0) * 1e3
    spare = []
    for k in range(1, COMPARATORS + 1):
        best = CODES[np.argmin(np.abs(points[:, k - 1] - nominal(k)))]
        spare.append(min(best - CODES[0], CODES[-1] - best))
    low, comparator = np.unravel_index(np.argmin(steps), steps.shape)
    error = [points[zero, k - 1] - nominal(k) for k in range(1, COMPARATORS + 1)]
    return {
        "spare_codes_min": int(min(spare)),
        "step_max_mv": float(steps.max()),
        "step_min_mv": float(steps.min()),
        "step_min_comparator": int(comparator + 1),
        "step_min_code": int(CODES[low]),
        "range_up_mv": float(np.min(points[-1] - points[zero]) * 1e3),
        "range_down_mv": float(np.min(points[zero] - points[0]) * 1e3),
        "zero_code_error_max_mv": float(max(error, key=abs) * 1e3),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("bank_trim.py: SIGNOFF_DIR is not set")
    for name, value in figures(read_switching_points(os.path.join(folder, "bank_trim.dat"))).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"bank_trim.py: {error}")
