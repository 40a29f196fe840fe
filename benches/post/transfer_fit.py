#!/usr/bin/env python3
# ============================================================================
# transfer_fit.py: best-fit gain and linearity of held outputs
# ============================================================================
"""Reads the in_K_mv and out_K_mv lines that the transfer deck printed and
prints the best-fit slope (gain) and the largest deviation from the fit line
in % of the fit's output at +15 mV (inl_pct)."""

import os
import re
import sys

POINT = re.compile(r"^\s*(in|out)_(\d+)_mv\s*=\s*(\S+)\s*$")
FULL_SCALE_MV = 15.0


def read_points(text):
    inputs, outputs = {}, {}
    for line in text.splitlines():
        match = POINT.match(line)
        if not match:
            continue
        kind, index, value = match.groups()
        number = float(value)
        if number != number:
            raise ValueError(f"point {kind}_{index} is not a number")
        (inputs if kind == "in" else outputs)[int(index)] = number
    if set(inputs) != set(outputs):
        raise ValueError("inputs and outputs do not pair up")
    if len(inputs) < 3:
        raise ValueError(f"{len(inputs)} points, at least 3 needed")
    keys = sorted(inputs)
    return [inputs[k] for k in keys], [outputs[k] for k in keys]


def fit_line(x, y):
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    sxx = sum((a - mean_x) ** 2 for a in x)
    if sxx == 0:
        raise ValueError("all inputs are equal")
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def linearity(x, y):
    slope, intercept = fit_line(x, y)
    reference = abs(slope * FULL_SCALE_MV + intercept)
    if reference == 0:
        raise ValueError("the fit gives no output at full scale")
    worst = max(abs(b - (slope * a + intercept)) for a, b in zip(x, y))
    return slope, 100.0 * worst / reference


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(path) as handle:
        x, y = read_points(handle.read())
    slope, inl = linearity(x, y)
    print(f"gain = {slope:.5g}")
    print(f"inl_pct = {inl:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
