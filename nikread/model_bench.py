"""Threshold model bench: block simulations, block record and fit"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from nikread.comparator import check_search
from nikread.thresholds import RecordError, read_record, threshold

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
COMMON_MODES = ("0.45", "0.525", "0.6", "0.675", "0.75")
DRAWN = (0, 3, 6)
TAPS = ("T0", "T1", "T2", "T3", "T4", "T5", "T6", "T7", "VPRE")
KIT_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                "cornerHBT.lib")
BOLTZMANN = 1.380649e-23

# kick window about each strobe's rising edge
KICK_BEFORE = 1e-9
KICK_AFTER = 3e-9

# least gain from INP to the outputs of a balanced latch in .noise (about 0.5 at tt)
MIN_NOISE_GAIN = 0.05

# parameters printed in mV
VOLT_PARAMETERS = {"vpre", "vos", "sigma", "sigma_n", "kick", "dt"}


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# run folders and ngspice

def environment():
    """The signoff settings the bench needs, refusing a run that lacks any."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RecordError(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["SIGNOFF_VDD"] = float(settings["SIGNOFF_VDD"])
        settings["SIGNOFF_TEMP"] = float(settings["SIGNOFF_TEMP"])
    except ValueError as error:
        raise RecordError(f"supply or temperature is not a number: {error}") from error

    # check signoff's ngspice setup (kit models, one thread, the project root)
    init = Path(settings["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not init.is_file():
        raise RecordError(f"{init}: no ngspice setup")
    return settings


def mismatch_header(text):
    """The corner's header with the kit's *_mismatch sections and without its seed, which the
    draw deck sets itself."""
    lines = []
    switched = 0
    for line in text.splitlines():
        fields = line.split()
        if (len(fields) == 3 and fields[0].lower() == ".lib"
                and Path(fields[1]).name in KIT_SECTIONS
                and not fields[2].endswith("_mismatch")):
            line = f"{fields[0]} {fields[1]} {fields[2]}_mismatch"
            switched += 1
        elif fields and fields[0].lower() in (".option", ".options"):
            line = re.sub(r"\bseed\s*=\s*\S+", "", line)
        lines.append(line)
    if switched != len(KIT_SECTIONS):
        raise RecordError(
            f"header: switched {switched} model sections to mismatch, expected {len(KIT_SECTIONS)}")
    return "\n".join(lines) + "\n"


def prepare(run_dir, name, deck_text, header_text, netlist):
    """A clean folder for one deck, with its header and cells."""
    folder = run_dir / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header_text)
    shutil.copy(netlist, folder / "cells.spice")
    (folder / f"{name}.sp").write_text(deck_text)
    return folder


def simulate(folder, name):
    """Run one deck, refusing any ngspice error, stop or missed search."""
    before = os.times()
    wall = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                 stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    text = (folder / "run.log").read_text(errors="replace")

    # refuse errors, stops and misses
    if process.returncode != 0:
        raise RecordError(f"{name}: ngspice exited with {process.returncode}; see {folder}/run.log")
    errors = [line.strip() for line in text.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)
              or "timestep too small" in line.lower()]
    if errors:
        raise RecordError(f"{name}: {errors[0]} ({len(errors)} such lines in {folder}/run.log)")
    try:
        check_search(folder)
    except RecordError as error:
        raise RecordError(f"{name}: {error}") from error

    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    say(f"{name} ran in {time.monotonic() - wall:.0f} s ({cpu:.0f} s CPU)")
    return text


# readers of the decks' files

def read_numbers(path, count=None):
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise RecordError(f"{path}: not a number in {fields}") from error
    if count is not None and len(values) != count:
        raise RecordError(f"{path}: {len(values)} numbers, expected {count}")
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{path}: a value is not finite")
    return values


def load_table(path, columns):
    """A numeric table written by wrdata, with the given number of columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 2:
        raise RecordError(f"{path}: expected {columns} columns and two rows or more, got {data.shape}")
    return data


def read_named(path, names):
    """Values of 'name value' lines, every name present exactly once."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"{path}: expected 'name value', got {line!r}")
        if fields[0] in values:
            raise RecordError(f"{path}: {fields[0]} given twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise RecordError(f"{path}: not a number in {line!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise RecordError(f"{path}: a value is not finite")
    return {name: values[name] for name in names}


def read_thresholds(folder):
    """Thresholds of the seven latches at each common mode, in volts."""
    return {cm: [threshold(*read_record(folder / f"record{j}_{cm}.txt")) for j in range(7)]
            for cm in COMMON_MODES}


def read_draws(folder, latch):
    """Thresholds of every mismatch draw of one latch, in volts."""
    try:
        rows = [line.split() for line in (folder / "copies.txt").read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"{folder}/copies.txt: {error.strerror}") from error
    draws = []
    for row in rows:
        if len(row) != 3 or row[1] != str(latch):
            raise RecordError(f"{folder}/copies.txt: unexpected line {' '.join(row)!r}")
        draws.append(threshold(*read_record(folder / f"record{row[0]}.txt")))
    return draws


def strobe_edges(time_points, strobe, vdd):
    """Times at which STB rises through half the supply."""
    above = strobe > vdd / 2
    rising = np.flatnonzero(~above[:-1] & above[1:])
    edges = []
    for k in rising:
        t0, t1 = time_points[k], time_points[k + 1]
        s0, s1 = strobe[k], strobe[k + 1]
        edges.append(t0 + (vdd / 2 - s0) * (t1 - t0) / (s1 - s0))
    return np.array(edges)


def line_kick(time_points, difference, edge):
    """Largest movement of a line difference from 1 ns before to 3 ns after a strobe edge,
    signed."""
    start = edge - KICK_BEFORE
    inside = (time_points > start) & (time_points <= edge + KICK_AFTER)
    moved = np.concatenate((difference[inside], [np.interp(edge + KICK_AFTER, time_points, difference)]))
    moved = moved - np.interp(start, time_points, difference)
    return float(moved[np.argmax(np.abs(moved))])


def read_kick(path, vdd):
    """Largest kick over every latch's lines and every strobe after the first, in volts.

    The first strobe is left out, because the latches start it from the operating point's
    arbitrary outputs.
    """
    data = load_table(path, 30)
    time_points = data[:, 0]
    edges = strobe_edges(time_points, data[:, 1], vdd)
    if edges.size < 2:
        raise RecordError(f"{path}: fewer than two strobe edges")
    edges = edges[1:]
    if edges[-1] + KICK_AFTER > time_points[-1]:
        edges = edges[:-1]

    kicks = []
    for latch in range(7):
        difference = data[:, 3 + 4 * latch] - data[:, 5 + 4 * latch]
        kicks.extend(line_kick(time_points, difference, edge) for edge in edges)
    return max(kicks, key=abs)


def read_noise(folder, temp):
    """Input-referred rms noise of the balanced latch, in volts.

    The output spectrum across the cross-coupled nodes, divided by the gain from INP at each
    frequency, is integrated over the whole simulated range, 1 kHz to 100 GHz. The lone rhigh
    pair must show its thermal noise first.
    """
    resistance = read_numbers(folder / "rhigh.txt", 1)[0]
    rhigh = load_table(folder / "rhigh_noise.txt", 2)
    expected = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance / 4)
    ratio = float(rhigh[0, 1]) / expected
    if not 0.9 < ratio < 1.1:
        raise RecordError(f"noise: rhigh shows {ratio:.2f} times its thermal noise at 1 MHz")

    skew, _ = read_numbers(folder / "balance.txt", 2)
    if abs(skew) > 1e-3:
        raise RecordError(f"noise: the latch did not settle at its balance point ({skew * 1e3:.1f} mV apart)")

    spectra = load_table(folder / "latch_noise.txt", 4)
    frequency, output, density = spectra[:, 0], spectra[:, 1], spectra[:, 3]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise RecordError("noise: the input spectrum holds a value that is not positive and finite")

    # refuse a latch that .noise found decided, because it finds its own operating point
    gain = float(output[0] / density[0])
    if gain < MIN_NOISE_GAIN:
        raise RecordError(f"noise: gain {gain:.3g} from INP at {frequency[0]:.0f} Hz, so the latch "
                          "was not at its balance point in .noise")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


# the record

def block_record(run_dir, settings, header, netlist):
    vdd = settings["SIGNOFF_VDD"]
    temp = settings["SIGNOFF_TEMP"]

    # measure the column law
    folder = prepare(run_dir, "column", (DECKS / "column.sp").read_text(), header, netlist)
    simulate(folder, "column")
    column = read_named(folder / "column.txt", ("unit_mv", "cm_0_v", "cm_16_v"))

    # find the thresholds at five common modes, with the taps and the kick
    folder = prepare(run_dir, "thresholds", (DECKS / "thresholds.sp").read_text(), header, netlist)
    simulate(folder, "thresholds")
    taps = read_named(folder / "taps.txt", [name.lower() for name in TAPS])
    fbb = read_numbers(folder / "fbb.txt", 1)[0]
    thresholds = read_thresholds(folder)
    kick = read_kick(folder / "lines.txt", vdd)

    # draw mismatch, a deck for each drawn latch
    draws = {}
    for latch in DRAWN:
        name = f"draws{latch}"
        folder = prepare(run_dir, name, (DECKS / f"{name}.sp").read_text(),
                         mismatch_header(header), netlist)
        simulate(folder, name)
        draws[str(latch)] = read_draws(folder, latch)

    # estimate the latch's input noise
    folder = prepare(run_dir, "noise", (DECKS / "noise.sp").read_text(), header, netlist)
    (folder / "bias.spice").write_text(f".param nw_bias={vdd - fbb:.6f}\n")
    log = simulate(folder, "noise")
    if "Using KLU" in log or "Using SPARSE" not in log:
        raise RecordError("noise: ngspice did not use its SPARSE solver, and KLU breaks .noise")
    noise = read_noise(folder, temp)

    record = {
        "corner": settings["SIGNOFF_CORNER"],
        "vdd": vdd,
        "temp": temp,
        "taps": {name: taps[name.lower()] for name in TAPS},
        "thresholds": thresholds,
        "sigma_draws": draws,
        "noise_v": noise,
        "kick_v": kick,
        "column": {"unit_v": column["unit_mv"] * 1e-3, "cm_0_v": column["cm_0_v"],
                   "cm_16_v": column["cm_16_v"]},
    }
    return record, fbb


def figures(params):
    """Printable figures of the fitted parameters: volts in mV, lists by latch."""
    lines = []
    for key, value in params.items():
        scale, suffix = (1e3, "_mv") if key in VOLT_PARAMETERS else (1.0, "")
        if isinstance(value, (list, tuple)):
            for index, item in enumerate(value):
                lines.append(f"{key}{index}{suffix} = {float(item) * scale:.6g}")
        elif isinstance(value, (int, float)):
            lines.append(f"{key}{suffix} = {float(value) * scale:.6g}")
    return lines


def main():
    try:
        from nikread import model
    except ImportError as error:
        say(f"the model cannot be imported: {error}")
        return 1

    try:
        settings = environment()
        run_dir = Path(settings["SIGNOFF_DIR"])
        header = Path(settings["SIGNOFF_HEADER"]).read_text()
        say(f"block simulations at {settings['SIGNOFF_CORNER']} in {run_dir}")
        record, fbb = block_record(run_dir, settings, header, settings["SIGNOFF_NETLIST"])

        # write the record, then fit and compare through the model
        path = run_dir / "blocks.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        blocks = model.read_blocks(path)
        params = model.fit(blocks)
        error_mv, rows = model.max_error_mv(params, blocks)
        (run_dir / "fit.json").write_text(json.dumps(params, indent=1) + "\n")
        (run_dir / "errors.json").write_text(json.dumps(rows, indent=1, default=str) + "\n")
        if not math.isfinite(error_mv):
            raise RecordError(f"the model's largest error is not finite: {error_mv}")
    except (RecordError, OSError) as error:
        say(str(error))
        return 1

    # print the figures, only once every step has passed
    print(f"max_err_mv = {error_mv:.3f}")
    for line in figures(params):
        print(line)
    print(f"unit_mv = {record['column']['unit_v'] * 1e3:.4f}")
    print(f"cm_0_v = {record['column']['cm_0_v']:.5f}")
    print(f"cm_16_v = {record['column']['cm_16_v']:.5f}")
    print(f"fbb_v = {fbb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
