"""Comparator figures from the threshold records of the offset, cmshift and sigma benches"""

import os
import sys

from nikread.thresholds import RecordError, read_record, threshold, worst

OUTER_TAPS = (0, 6)
COMMON_MODES = ("0.45", "0.6", "0.75")


def read_reference(path):
    """The tap difference RP - RN that a bench wrote for one latch, in volts."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if len(fields) != 1:
        raise RecordError(f"{path}: expected one number, got {len(fields)} fields")
    try:
        return float(fields[0])
    except ValueError as error:
        raise RecordError(f"{path}: not a number: {fields[0]!r}") from error


def check_search(folder):
    """Refuse a run whose transient stopped or whose search missed a threshold, saying which."""
    stopped = os.path.join(folder, "stopped.txt")
    if os.path.exists(stopped):
        with open(stopped) as handle:
            fields = handle.read().split()
        try:
            when = f" at {float(fields[0]) * 1e6:.3f} us" if fields else ""
        except ValueError:
            when = f" (unreadable time {fields[0]!r})"
        raise RecordError(f"the transient stopped{when} (simulator stop), so the run gives no figure")
    missed = os.path.join(folder, "missed.txt")
    if os.path.exists(missed):
        with open(missed) as handle:
            cases = [line.strip() for line in handle if line.strip()]
        raise RecordError(
            f"the search missed {len(cases)} threshold(s) ({'; '.join(cases)}), so the run gives no figure")


def tap_threshold(folder, name):
    return threshold(*read_record(os.path.join(folder, name)))


def offsets(folder, taps):
    """Threshold minus the tap difference present in the run, per latch, in volts."""
    result = {}
    for tap in taps:
        reference = read_reference(os.path.join(folder, f"reference{tap}.txt"))
        result[tap] = tap_threshold(folder, f"record{tap}.txt") - reference
    return result


def outer_shift(folder):
    """Largest spread of an outer latch's threshold over the three common modes, in volts,
    with every threshold found."""
    thresholds = {}
    for tap in OUTER_TAPS:
        for common_mode in COMMON_MODES:
            thresholds[tap, common_mode] = tap_threshold(folder, f"record{tap}_{common_mode}.txt")
    spreads = []
    for tap in OUTER_TAPS:
        values = [thresholds[tap, common_mode] for common_mode in COMMON_MODES]
        spreads.append(max(values) - min(values))
    return max(spreads), thresholds


def report_cmshift(folder):
    shift, thresholds = outer_shift(folder)
    for (tap, common_mode), value in sorted(thresholds.items()):
        label = common_mode.replace(".", "")
        print(f"threshold_tap{tap}_cm{label}_mv = {value * 1e3:.2f}")
    print(f"outer_shift_mv = {shift * 1e3:.2f}")


def report_offset(folder):
    values = offsets(folder, range(7))
    for tap, value in values.items():
        print(f"offset_tap{tap}_mv = {value * 1e3:.2f}")
    print(f"max_abs_offset_mv = {abs(worst(values.values())) * 1e3:.2f}")


def report_sigma(folder):
    value = offsets(folder, [3])[3]
    print(f"offset_mv = {value * 1e3:.2f}")


REPORTS = {"cmshift": report_cmshift, "offset": report_offset, "sigma": report_sigma}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in REPORTS:
        print("usage: python3 -m nikread.comparator {cmshift|offset|sigma} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("comparator: no record folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"comparator: reading {argv[0]} records in {folder}", file=sys.stderr)
    try:
        check_search(folder)
        REPORTS[argv[0]](folder)
    except RecordError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
