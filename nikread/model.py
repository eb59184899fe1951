"""Threshold model of the read-out"""

import json
import math
import sys

import numpy as np

from nikread.thresholds import RecordError

LATCHES = 7
OUTER = (0, 6)
DRAWN = (0, 3, 6)
MIN_DRAWS = 5
VCM_REF = 0.6
COMMON_MODES = ("0.45", "0.525", "0.6", "0.675", "0.75")
FIT_COMMON_MODES = (0.45, 0.6, 0.75)
CHECK_COMMON_MODES = ("0.525", "0.675")
CM_RANGE = (0.45, 0.75)
TAPS = tuple(f"T{j}" for j in range(8)) + ("VPRE",)
COLUMN = ("unit_v", "cm_0_v", "cm_16_v")
LADDER_STEPS = 37.5
EXACT_MV = 32.0
WITHIN_LSB_MV = 96.0


# column law

def line_voltage(s, k_u, vdd):
    """Differential line voltage ΔV = u·s for column sum s, with u = k_u·VDD."""
    return k_u * vdd * s


def common_mode(n, vpre, k_cm, vdd):
    """Line common mode VCM = VPRE + k_cm·VDD·n for n active cells."""
    return vpre + k_cm * vdd * n


# thresholds

def gain(vcm, a1, a2):
    """g(VCM) = 1 + a1·(VCM − 0.6) + a2·(VCM − 0.6)²."""
    x = vcm - VCM_REF
    return 1.0 + a1 * x + a2 * x * x


def tap_differences(taps):
    """ΔT_j = T_j − T_(7−j), the reference that latch j compares against."""
    return np.array([taps[f"T{j}"] - taps[f"T{7 - j}"] for j in range(LATCHES)])


def threshold(vcm, dt, vos, a1, a2):
    """V_th,j(VCM) = g(VCM)·ΔT_j + V_os,j."""
    return gain(vcm, a1, a2) * dt + vos


def thresholds(params, vcm):
    """All seven thresholds at one common mode, in volts."""
    return threshold(vcm, np.asarray(params["dt"]), np.asarray(params["vos"]),
                     params["a1"], params["a2"])


def offsets(thresholds_at_ref, dt):
    """V_os,j = V_th,j(0.6) − ΔT_j."""
    return np.asarray(thresholds_at_ref, dtype=float) - dt


def fit_gain(measured, dt, vos):
    """a1 and a2 by least squares on the outer latches at 0.45, 0.6 and 0.75 V.

    measured maps each common mode (float, volts) to the seven thresholds there.
    """
    # stack g(VCM) − 1 = a1·x + a2·x² times ΔT_j, one row a point
    rows = []
    values = []
    for vcm in FIT_COMMON_MODES:
        x = vcm - VCM_REF
        for j in OUTER:
            rows.append([dt[j] * x, dt[j] * x * x])
            values.append(measured[vcm][j] - vos[j] - dt[j])
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if rank < 2:
        raise RecordError("taps: the outer tap differences are zero, so g cannot be fitted")
    return float(solution[0]), float(solution[1])


def sigmas(draws, dt):
    """σ_j of every latch from the draws of latches 0, 3 and 6.

    Latches 1 and 2 are interpolated linearly in |ΔT_j| between latch 3 and latch 0, and
    latches 4 and 5 between latch 3 and latch 6.
    """
    measured = {j: float(np.std(draws[j], ddof=1)) for j in DRAWN}
    span = np.abs(dt)

    def between(j, outer):
        if span[outer] == span[3]:
            raise RecordError(f"taps: |ΔT_{outer}| equals |ΔT_3|, so σ cannot be interpolated")
        fraction = (span[j] - span[3]) / (span[outer] - span[3])
        return float(measured[3] + fraction * (measured[outer] - measured[3]))

    return [measured[0], between(1, 0), between(2, 0), measured[3],
            between(4, 6), between(5, 6), measured[6]]


# code

def comparisons(delta_v, vth, kick):
    """Q_j = [ΔV + kick > V_th,j], with the kick the movement of INP − INN at the strobe."""
    return [int(delta_v + kick > v) for v in vth]


def bubble_correct(q):
    """Majority of each output and its neighbours, with a one below Q0 and a zero above Q6."""
    if len(q) != LATCHES:
        raise ValueError(f"expected {LATCHES} outputs, got {len(q)}")
    padded = [1, *q, 0]
    return [int(padded[j] + padded[j + 1] + padded[j + 2] >= 2) for j in range(LATCHES)]


def code(delta_v, vth, kick):
    """Ones count of the corrected comparisons minus 4.

    Seven outputs give −4 to +3, which is the clipped code.
    """
    return sum(bubble_correct(comparisons(delta_v, vth, kick))) - 4


# block record

def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite: {value!r}")
    return float(value)


def finite_list(value, name, length=None, at_least=None):
    if not isinstance(value, list):
        raise RecordError(f"{name} is not a list: {value!r}")
    if length is not None and len(value) != length:
        raise RecordError(f"{name} holds {len(value)} values, expected {length}")
    if at_least is not None and len(value) < at_least:
        raise RecordError(f"{name} holds {len(value)} values, expected at least {at_least}")
    return [finite(item, f"{name}[{k}]") for k, item in enumerate(value)]


def field(record, key, where=""):
    name = f"{where}.{key}" if where else key
    if not isinstance(record, dict):
        raise RecordError(f"{where or 'the record'} is not an object")
    if key not in record:
        raise RecordError(f"field {name} is missing")
    return record[key], name


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise RecordError(f"{path}: not JSON: {error}") from error


def read_blocks(path):
    """The model bench's block record, every field checked."""
    record = read_json(path)
    try:
        check_blocks(record)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from error
    return record


def check_blocks(record):
    value, name = field(record, "corner")
    if not isinstance(value, str) or not value:
        raise RecordError(f"{name} is not a corner name: {value!r}")
    if finite(*field(record, "vdd")) <= 0:
        raise RecordError("vdd is not positive")
    finite(*field(record, "temp"))

    taps, _ = field(record, "taps")
    ladder = [finite(*field(taps, key, "taps")) for key in TAPS]
    if any(upper <= lower for lower, upper in zip(ladder[:7], ladder[1:8])):
        raise RecordError("taps T0 to T7 do not rise from one to the next")

    measured, _ = field(record, "thresholds")
    for key in COMMON_MODES:
        finite_list(*field(measured, key, "thresholds"), length=LATCHES)

    draws, _ = field(record, "sigma_draws")
    for j in DRAWN:
        finite_list(*field(draws, str(j), "sigma_draws"), at_least=MIN_DRAWS)

    if finite(*field(record, "noise_v")) < 0:
        raise RecordError("noise_v is negative")
    finite(*field(record, "kick_v"))

    column, _ = field(record, "column")
    for key in COLUMN:
        finite(*field(column, key, "column"))


# fit and comparison

def fit(blocks):
    """Model parameters fitted to one corner's block record.

    Besides the fitted figures the parameters carry the record's vdd and the tap differences
    dt (V), which the thresholds and the records need.
    """
    # take the record's figures by common mode and latch
    vdd = float(blocks["vdd"])
    column = blocks["column"]
    dt = tap_differences(blocks["taps"])
    measured = {float(key): np.array(values, dtype=float)
                for key, values in blocks["thresholds"].items()}
    draws = {int(key): np.array(values, dtype=float)
             for key, values in blocks["sigma_draws"].items()}

    # fit offsets at 0.6 V, then the gain on the outer latches
    vos = offsets(measured[VCM_REF], dt)
    a1, a2 = fit_gain(measured, dt, vos)
    return {
        "k_u": column["unit_v"] / vdd,
        "k_cm": (column["cm_16_v"] - column["cm_0_v"]) / (16 * vdd),
        "vpre": float(blocks["taps"]["VPRE"]),
        "a1": a1,
        "a2": a2,
        "vos": [float(v) for v in vos],
        "sigma": sigmas(draws, dt),
        "sigma_n": float(blocks["noise_v"]),
        "kick": float(blocks["kick_v"]),
        "vdd": vdd,
        "dt": [float(d) for d in dt],
    }


def max_error_mv(params, blocks):
    """Largest |model − transistor| threshold over every latch at 0.525 and 0.675 V, in mV,
    and one row a point."""
    # compare at the common modes left out of the fit
    rows = []
    for key in CHECK_COMMON_MODES:
        vcm = float(key)
        measured = blocks["thresholds"][key]
        predicted = thresholds(params, vcm)
        for j in range(LATCHES):
            rows.append({
                "vcm": vcm,
                "latch": j,
                "model_mv": float(predicted[j]) * 1e3,
                "transistor_mv": float(measured[j]) * 1e3,
                "error_mv": abs(float(predicted[j]) - float(measured[j])) * 1e3,
            })
    return max(row["error_mv"] for row in rows), rows


SCALAR_PARAMETERS = ("k_u", "k_cm", "vpre", "a1", "a2", "sigma_n", "kick", "vdd")
LATCH_PARAMETERS = ("vos", "sigma", "dt")


def read_params(path):
    """Fitted parameters from a run folder's fit.json, every field checked."""
    record = read_json(path)
    try:
        params = {key: finite(*field(record, key)) for key in SCALAR_PARAMETERS}
        for key in LATCH_PARAMETERS:
            params[key] = finite_list(*field(record, key), length=LATCHES)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from error
    return params


# error budget

def cm_shift(params, steps=301):
    """Largest |V_th,j(VCM) − V_th,j(0.6)| of the outer latches over 0.45 to 0.75 V, in volts."""
    reference = thresholds(params, VCM_REF)
    largest = 0.0
    for vcm in np.linspace(*CM_RANGE, steps):
        shift = thresholds(params, vcm) - reference
        largest = max(largest, *(abs(shift[j]) for j in OUTER))
    return largest


def budget(params, corner):
    """The error sources at the outer tap, input-referred in mV, and their total."""
    vdd = params["vdd"]
    unit = 2 * vdd / LADDER_STEPS
    outer_mv = 3.5 * 64.0 * vdd / 1.2
    sigma = params["sigma"]

    # deterministic sources
    offset = max(abs(params["vos"][j]) for j in OUTER) * 1e3
    shift = cm_shift(params) * 1e3
    column = abs(params["k_u"] * vdd - unit) / unit * outer_mv
    kick = abs(params["kick"]) * 1e3

    # random sources, added as RSS
    noise = 3 * params["sigma_n"] * 1e3
    mismatch = 3.6 * max(sigma[0], sigma[6]) * 1e3

    sources = {
        "systematic offset": offset,
        "common-mode shift": shift,
        "column gain": column,
        "kick": kick,
        "noise (3 sigma)": noise,
        "mismatch (3.6 sigma)": mismatch,
    }
    deterministic = offset + shift + column + kick
    random = math.hypot(noise, mismatch)
    total = deterministic + random

    return {
        "corner": corner,
        "sources": sources,
        "deterministic_mv": deterministic,
        "random_mv": random,
        "total_mv": total,
        "exact": total < EXACT_MV,
        "within_lsb": total < WITHIN_LSB_MV,
        "largest": max(sources, key=sources.get) if total > WITHIN_LSB_MV else None,
    }


def verdict(entry):
    if entry["exact"]:
        return f"below {EXACT_MV:.0f} mV (exact code)"
    if entry["within_lsb"]:
        return f"below {WITHIN_LSB_MV:.0f} mV (within 1 LSB)"
    return f"over {WITHIN_LSB_MV:.0f} mV, largest source {entry['largest']}"


def format_budget(entries):
    """Text table of one budget a corner: sources in rows, corners in columns."""
    names = list(entries[0]["sources"])
    width = max(len(name) for name in names + ["total (RSS of random)"])
    lines = ["source".ljust(width) + "".join(f"{e['corner']:>10s}" for e in entries)]
    for name in names:
        lines.append(name.ljust(width)
                     + "".join(f"{e['sources'][name]:10.1f}" for e in entries))
    lines.append("deterministic sum".ljust(width)
                 + "".join(f"{e['deterministic_mv']:10.1f}" for e in entries))
    lines.append("RSS of random".ljust(width) + "".join(f"{e['random_mv']:10.1f}" for e in entries))
    lines.append("total".ljust(width) + "".join(f"{e['total_mv']:10.1f}" for e in entries))
    for entry in entries:
        lines.append(f"{entry['corner']}: total {entry['total_mv']:.1f} mV, {verdict(entry)}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) % 2:
        print("usage: python3 -m nikread.model CORNER FIT_JSON [CORNER FIT_JSON ...]",
              file=sys.stderr)
        return 2
    entries = []
    try:
        for corner, path in zip(argv[::2], argv[1::2]):
            entries.append(budget(read_params(path), corner))
    except RecordError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("error budget at the outer tap, input-referred, mV (model)")
    print(format_budget(entries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
