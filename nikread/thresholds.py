"""Threshold extraction from comparator strobe records"""

import math
import sys

import numpy as np


class RecordError(ValueError):
    """A record that cannot give a threshold."""


def read_record(path):
    """Return (inputs, outputs) from a two-column text record."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error

    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected two columns, got {line!r}")
        try:
            pair = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from error
        rows.append(pair)

    if not rows:
        raise RecordError(f"{path}: no data rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def decisions(outputs, min_swing):
    """Turn differential outputs into 0/1, refusing any strobe that did not resolve."""
    outputs = np.asarray(outputs, dtype=float)
    if not np.all(np.isfinite(outputs)):
        raise RecordError("output record holds a non-finite value")
    undecided = np.abs(outputs) < min_swing
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise RecordError(
            f"strobe {first} did not resolve: |{outputs[first]:.4g}| V below {min_swing:.4g} V")
    return (outputs > 0).astype(int)


def threshold(inputs, outputs, min_swing=0.3):
    """Input at which the decision changes, halfway between the two nearest strobes.

    The strobes may come in any order (a sweep in either direction or a search). After
    sorting by input the decisions must change exactly once.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1:
        raise RecordError("inputs and outputs differ in shape")
    if inputs.size < 2:
        raise RecordError("a threshold needs at least two strobes")
    if not np.all(np.isfinite(inputs)):
        raise RecordError("input record holds a non-finite value")

    # sort strobes by input
    order = np.argsort(inputs, kind="stable")
    x = inputs[order]
    d = decisions(outputs, min_swing)[order]

    # find the single change of decision
    changes = np.flatnonzero(np.diff(d) != 0)
    if changes.size == 0:
        raise RecordError("the decision never changes over the record")
    if changes.size > 1:
        raise RecordError(f"the decision changes {changes.size} times; a threshold is not defined")
    k = changes[0]
    if x[k + 1] == x[k]:
        raise RecordError(f"two strobes at {x[k]:.6g} V gave different decisions")
    return 0.5 * (x[k] + x[k + 1])


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise RecordError("no values to pick a worst from")
    if any(math.isnan(value) for value in values):
        raise RecordError("a value is not a number")
    return max(values, key=abs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nikread.thresholds RECORD", file=sys.stderr)
        return 2
    try:
        value = threshold(*read_record(argv[0]))
    except RecordError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    print(f"threshold_mv = {value * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
