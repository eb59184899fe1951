"""Whole-circuit column bench: codes, power, kick and line voltages from one transient"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from nikread.thresholds import RecordError

ROOT = Path(__file__).resolve().parents[1]
PATTERNS = ROOT / "tests" / "cases" / "patterns.csv"

# conversion timing, shared with tools/column_stimulus.py
CLOCK_NS = 250.0
CONVERSION_NS = 4 * CLOCK_NS
EN_RISE_NS = 900.0
FIRST_S1_NS = 1000.0
SETTLE_CONVERSIONS = 12
STB_DELAY_NS = CLOCK_NS
READ_DELAY_NS = 3 * CLOCK_NS - 50.0
CODE_DELAY_NS = 3 * CLOCK_NS + CLOCK_NS / 2
KICK_BEFORE_NS = 1.0
KICK_AFTER_NS = 3.0
KICK_PATTERNS = ("p2m6", "p9m6", "p6m10")

COLUMNS = ["q0", "q1", "q2", "q3", "q4", "q5", "q6", "d0", "d1", "d2", "lp", "ln", "charge"]


def load_patterns(path=PATTERNS):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def conversion_start_ns(index):
    """Start of S1 for pattern index."""
    return FIRST_S1_NS + (SETTLE_CONVERSIONS + index) * CONVERSION_NS


def read_waves(path, columns=COLUMNS):
    """Read an ngspice wrdata file (time, value pairs) into time and a dict of columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise RecordError(f"{path}: expected {2 * len(columns)} columns, got {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def sample(time, wave, at_s):
    if at_s < time[0] or at_s > time[-1]:
        raise RecordError(f"sample at {at_s:.4g} s lies outside the record")
    return float(np.interp(at_s, time, wave))


def bits(levels, vdd):
    """Logic levels, or None if any level lies between 20 and 80 % of the supply."""
    result = []
    for level in levels:
        if level > 0.8 * vdd:
            result.append(1)
        elif level < 0.2 * vdd:
            result.append(0)
        else:
            return None
    return result


def code_from_outputs(levels, vdd):
    """Ones count of the seven latch outputs less four; None if an output is undecided."""
    decided = bits(levels, vdd)
    return None if decided is None else sum(decided) - 4


def code_from_encoder(levels, vdd):
    """Two's-complement code from the encoder's D0..D2; None if a bit is undecided."""
    decided = bits(levels, vdd)
    if decided is None:
        return None
    value = decided[0] + 2 * decided[1] + 4 * decided[2]
    return value - 8 if decided[2] else value


def evaluate(time, waves, patterns, vdd):
    """Per-pattern results and the bench figures."""
    results = []
    for index, row in enumerate(patterns):
        start = conversion_start_ns(index) * 1e-9
        strobe = start + STB_DELAY_NS * 1e-9
        levels = [sample(time, waves[f"q{j}"], start + READ_DELAY_NS * 1e-9) for j in range(7)]
        encoded = [sample(time, waves[f"d{j}"], start + CODE_DELAY_NS * 1e-9) for j in range(3)]
        lp = sample(time, waves["lp"], strobe - KICK_BEFORE_NS * 1e-9)
        ln = sample(time, waves["ln"], strobe - KICK_BEFORE_NS * 1e-9)
        after = (sample(time, waves["lp"], strobe + KICK_AFTER_NS * 1e-9)
                 - sample(time, waves["ln"], strobe + KICK_AFTER_NS * 1e-9))
        code = code_from_encoder(encoded, vdd)
        ones = code_from_outputs(levels, vdd)
        ideal = int(row["code"])
        # an undecided latch or encoder bit counts as the largest possible error
        if code is None or ones is None:
            error = 7
        else:
            error = abs(code - ideal)
        results.append({"name": row["name"], "ideal": ideal, "code": code, "ones": ones,
                        "error": error,
                        "lp": lp, "ln": ln, "kick_mv": (after - (lp - ln)) * 1e3})

    first = conversion_start_ns(0) * 1e-9 - CLOCK_NS * 1e-9
    last = conversion_start_ns(len(patterns)) * 1e-9 - CLOCK_NS * 1e-9
    charge = sample(time, waves["charge"], last) - sample(time, waves["charge"], first)
    power_uw = charge * vdd / (last - first) * 1e6

    named = [r for r in results if r["name"] in KICK_PATTERNS]
    if len(named) != len(KICK_PATTERNS):
        raise RecordError("a kick pattern is missing from the pattern table")
    figures = {
        "code_errors": sum(1 for r in results if r["error"]),
        "max_code_error_lsb": max(r["error"] for r in results),
        "power_uw": power_uw,
        "kick_mv": max((r["kick_mv"] for r in named), key=abs),
    }
    return results, figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("column: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        time, waves = read_waves(Path(folder) / "column.txt")
        results, figures = evaluate(time, waves, load_patterns(), float(vdd))
    except RecordError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1

    # report each conversion
    for r in results:
        shown = "undecided" if r["code"] is None else f"{r['code']:+d}"
        counted = "undecided" if r["ones"] is None else f"{r['ones']:+d}"
        print(f"column: {r['name']:7s} ideal {r['ideal']:+d} code {shown:>9s} "
              f"latches {counted:>9s}  "
              f"LP {r['lp']:.3f} V  LN {r['ln']:.3f} V  kick {r['kick_mv']:+.1f} mV")
    for r in results:
        if r["name"] in KICK_PATTERNS:
            print(f"kick_{r['name']}_mv = {r['kick_mv']:.2f}")
            print(f"lp_{r['name']}_v = {r['lp']:.4f}")
            print(f"ln_{r['name']}_v = {r['ln']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
