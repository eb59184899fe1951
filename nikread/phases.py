"""Sequencer phase checks from a transient record"""

import os
import sys
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A record that cannot give the phase figures."""


SIGNALS = ("pre", "drv", "stb", "cap", "lp", "ln")
BEFORE_STROBE = 1e-9
AFTER_STROBE = 5e-9


def read_waves(path):
    """Return {name: array} from a wrdata record with one time column and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from error
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")

    # strip v(...) from the header names
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in lines[0].split()]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is {names[0]!r}, not time")
    missing = [name for name in SIGNALS if name not in names]
    if missing:
        raise WaveError(f"{path}: missing {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: expected {len(names)} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: not a number in {line!r}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def edges(time, value, level, band):
    """Rising and falling crossings of level, each armed only after leaving the band."""
    rises, falls = [], []
    high = value[0] > level
    for k in range(1, len(value)):
        if not high and value[k] > level + band:
            rises.append(_crossing(time, value, k, level))
            high = True
        elif high and value[k] < level - band:
            falls.append(_crossing(time, value, k, level))
            high = False
    return np.array(rises), np.array(falls)


def _crossing(time, value, k, level):
    # walk back to the sample pair that straddles the level
    j = k
    while j > 0 and (value[j - 1] - level) * (value[k] - level) > 0:
        j -= 1
    j = max(j, 1)
    t0, t1, v0, v1 = time[j - 1], time[j], value[j - 1], value[j]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _inside(times, start, stop):
    return times[(times >= start) & (times < stop)]


def worst_count(counts, expected):
    """The count farthest from expected, the larger one on a tie."""
    if not counts:
        raise WaveError("no counts to pick a worst from")
    return max(counts, key=lambda count: (abs(count - expected), count))


def plate_step(waves, strobes):
    """Largest movement of LP or LN from 1 ns before to 5 ns after each strobe rise."""
    time = waves["time"]
    steps = []
    for strobe in strobes:
        start, stop = strobe - BEFORE_STROBE, strobe + AFTER_STROBE
        if start < time[0] or stop > time[-1]:
            continue
        window = (time >= start) & (time <= stop)
        for line in ("lp", "ln"):
            reference = np.interp(start, time, waves[line])
            inside = np.concatenate(([reference], waves[line][window],
                                     [np.interp(stop, time, waves[line])]))
            steps.append(np.max(np.abs(inside - reference)))
    if not steps:
        raise WaveError("no strobe rise with a full window in the record")
    return max(steps)


def analyse(waves, vdd):
    """Phase figures over every whole conversion, from one PRE rise to the next."""
    level, band = 0.5 * vdd, 0.05 * vdd
    time = waves["time"]
    found = {name: edges(time, waves[name], level, band) for name in ("pre", "drv", "stb", "cap")}
    starts = found["pre"][0]
    if len(starts) < 2:
        raise WaveError(f"{len(starts)} PRE rises: no whole conversion in the record")

    # count edges and measure the four gaps in each conversion
    drv_counts, errors, gaps = [], 0, []
    for start, stop in zip(starts[:-1], starts[1:]):
        pre_fall = _inside(found["pre"][1], start, stop)
        drv_rise, drv_fall = (_inside(edge, start, stop) for edge in found["drv"])
        stb_rise, stb_fall = (_inside(edge, start, stop) for edge in found["stb"])
        cap_rise = _inside(found["cap"][0], start, stop)
        drv_counts.append(len(drv_rise) + len(drv_fall))
        single = all(len(edge) == 1 for edge in (pre_fall, drv_rise, drv_fall, stb_rise,
                                                 stb_fall, cap_rise))
        if not single:
            errors += 1
            continue
        order = [pre_fall[0], drv_rise[0], stb_rise[0], stb_fall[0], drv_fall[0], stop]
        these = [order[1] - order[0], order[2] - order[1], order[4] - order[3], order[5] - order[4]]
        if min(these) <= 0 or cap_rise[0] <= stb_rise[0]:
            errors += 1
            continue
        gaps.extend(these)

    figures = {
        "conversions": len(starts) - 1,
        "drv_edges": worst_count(drv_counts, 2),
        "phase_errors": errors,
        "plate_step_mv": plate_step(waves, found["stb"][0]) * 1e3,
    }
    # a conversion without a clean sequence has no gaps, so the gap figures stay unprinted
    if gaps:
        figures["gap_min_ns"] = min(gaps) * 1e9
        figures["gap_max_ns"] = max(gaps) * 1e9
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 2:
        print("usage: python3 -m nikread.phases [RECORD [VDD]]", file=sys.stderr)
        return 2
    record = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                               "seq_phases.txt")
    supply = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_VDD")
    if supply is None:
        print("phases: supply unknown (give VDD or set SIGNOFF_VDD)", file=sys.stderr)
        return 2

    print(f"phases: reading {record} at {supply} V", file=sys.stderr)
    try:
        figures = analyse(read_waves(record), float(supply))
    except (WaveError, ValueError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
