#!/usr/bin/env python3
"""Worst stage-1 step error of a weight file written by the model bench."""

import argparse
import sys

import numpy as np


class WeightError(ValueError):
    pass


def read_weights(path):
    """Read 'code stored_lsb measured_lsb true_lsb' lines for the codes -4 to 4, in order.

    Returns the stored, measured and true weights.
    """
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                fields = text.split()
                if len(fields) != 4:
                    raise WeightError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
                try:
                    rows.append((int(fields[0]), float(fields[1]), float(fields[2]), float(fields[3])))
                except ValueError as err:
                    raise WeightError(f"{path}:{number}: {err}") from None
    except OSError as err:
        raise WeightError(str(err)) from None
    if [row[0] for row in rows] != list(range(-4, 5)):
        raise WeightError(f"{path}: expected the codes -4 to 4 in order")
    table = np.array([row[1:] for row in rows])
    if not np.all(np.isfinite(table)):
        raise WeightError(f"{path}: a weight is not a number")
    return table[:, 0], table[:, 1], table[:, 2]


def step_error(calibrated, true):
    """Largest error of a step between neighbouring codes, in LSB, and the step it is at."""
    errors = np.diff(np.asarray(calibrated, dtype=float)) - np.diff(np.asarray(true, dtype=float))
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), worst - 4


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("weights")
    args = parser.parse_args(argv)
    try:
        stored, measured, true = read_weights(args.weights)
    except WeightError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    error, step = step_error(measured, true)
    print(f"step_error_lsb = {error:.4f}")
    print(f"step_error_from_code = {step}")
    print(f"stored_step_error_lsb = {step_error(stored, true)[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
