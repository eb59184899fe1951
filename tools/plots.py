#!/usr/bin/env python3
# Datasheet plots

import argparse
import io
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nikread import column, loopgain  # noqa: E402
from nikread.thresholds import RecordError  # noqa: E402

RUN = ROOT / "build" / "signoff" / "nikread"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red",
           "fs_cold": "tab:green", "sf_hot": "tab:orange"}
WIDTH_IN = 6.0
DPI = 100
EN_RISE_S = 1e-6
plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(Exception):
    """An input of a plot that is missing or cannot be read."""


def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path}: run folder is missing")
    return path


def need(path):
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    return path


def figures(path):
    """The 'name = number' lines that a run printed into its log."""
    found = {}
    for line in need(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def corner_vdd(path):
    match = re.search(r"^\.param vdd=([0-9.]+)", need(path / "run.sp").read_text(), re.M)
    if not match:
        raise PlotError(f"{path / 'run.sp'}: no '.param vdd=' line")
    return float(match.group(1))


def netlist_kind(run, path):
    """'schematic', or 'extracted' with the cells whose netlist is not the schematic."""
    netlists = run / "netlists"
    if not netlists.is_dir():
        raise PlotError(f"{netlists}: netlist folder is missing")

    # list the cells the run used, or every netlist of the run for a command bench
    cells_file = path / "cells.spice"
    if cells_file.is_file():
        lines = cells_file.read_text().splitlines()
        cells = [line[2:].strip() for line in lines[1:]
                 if line.startswith("* ") and " " not in line[2:].strip()]
    else:
        cells = sorted({item.name.split(".")[0] for item in netlists.glob("*.spice")})
    if not cells:
        raise PlotError(f"{path}: no cells found for the netlist kind")

    # read each cell's netlist kind from its file name
    other = []
    for cell in cells:
        kinds = [item.name.split(".")[1] for item in netlists.glob(f"{cell}.*.spice")]
        if len(kinds) != 1:
            raise PlotError(f"{netlists}: expected one netlist of {cell}, found {len(kinds)}")
        if kinds[0] != "schematic":
            other.append(f"{cell} {kinds[0]}")
    return "schematic" if not other else "extracted (" + ", ".join(other) + ")"


def new_figure(height_in):
    return plt.figure(figsize=(WIDTH_IN, height_in), dpi=DPI)


def save(fig, name, run_name, kind, out):
    fig.text(0.01, 0.01, f"{run_name}; {kind}", fontsize=6.5, color="0.3", ha="left", va="bottom")
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.png"

    # store with a palette of 64 colours, about a quarter of the size of full colour
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = path.stat().st_size
    print(f"plots: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}, "
          f"{size // 1024} kB")
    if size > 80 * 1024:
        raise PlotError(f"{path}: {size // 1024} kB, over 80 kB")


# plot the loop gain and phase at the five corners
def plot_loop(run, run_name, out):
    print("plots: loop gain at five corners")
    fig = new_figure(4.6)
    magnitude_axis = fig.add_axes([0.11, 0.56, 0.86, 0.37])
    phase_axis = fig.add_axes([0.11, 0.14, 0.86, 0.37], sharex=magnitude_axis)
    kinds = set()

    for corner in CORNERS:
        path = folder(run, "loop", corner)
        kinds.add(netlist_kind(run, path))
        try:
            frequency, gain = loopgain.read_loop(need(path / "loop_ac.txt"))
            result = loopgain.phase_margin(frequency, gain)
        except loopgain.LoopError as error:
            raise PlotError(str(error)) from error
        fbb = figures(path / "run.log").get("fbb_v")
        if fbb is None:
            raise PlotError(f"{path / 'run.log'}: no fbb_v")
        margin = "no crossing" if result is None else f"PM {result[1]:.0f} deg"
        label = f"{corner}: {fbb:.2f} V, {margin}"
        phase = np.degrees(np.unwrap(np.angle(gain)))
        magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)),
                                color=COLOURS[corner], label=label)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner])

    magnitude_axis.axhline(0, color="0.5", linewidth=0.6)
    phase_axis.axhline(-180, color="0.5", linewidth=0.6)
    magnitude_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude_axis.set_title("Body-control loop gain T, broken at NW")
    plt.setp(magnitude_axis.get_xticklabels(), visible=False)
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="major", linewidth=0.3)
    handles, labels = magnitude_axis.get_legend_handles_labels()
    phase_axis.legend(handles, labels, loc="lower left", frameon=False,
                      title="corner: forward bias, phase margin", title_fontsize=7)
    save(fig, "loop_gain", run_name, " and ".join(sorted(kinds)), out)


# read and plot the start-up of the taps and NW after EN
def startup_trace(path):
    record = need(path / "loopstart.txt")
    try:
        with open(record) as handle:
            header = handle.readline().split()
        data = np.loadtxt(record, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{record}: {error}") from error
    expected = ["time", "v(t0)", "v(t7)", "v(vpre)", "v(nw)"]
    if header != expected:
        raise PlotError(f"{record}: header {header}, expected {expected}")
    if data.shape[1] != len(expected) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{record}: not {len(expected)} finite columns")
    return data


def plot_startup(run, run_name, out):
    print("plots: start-up after EN")

    # take tt and the corner whose NW settles last
    settle = {}
    for corner in CORNERS:
        found = figures(folder(run, "loopstart", corner) / "run.log")
        if "t_settle_us" not in found or "t_taps_us" not in found:
            raise PlotError(f"{run / 'spec' / 'loopstart' / corner / 'run.log'}: "
                            "no t_settle_us or t_taps_us")
        settle[corner] = found
    slowest = max(CORNERS[1:], key=lambda corner: settle[corner]["t_settle_us"])

    fig = new_figure(3.4)
    axes = fig.subplots(1, 2, sharey=True)
    fig.subplots_adjust(left=0.09, right=0.98, top=0.86, bottom=0.22, wspace=0.08)
    kinds = set()
    for axis, corner in zip(axes, ["tt", slowest]):
        path = folder(run, "loopstart", corner)
        kinds.add(netlist_kind(run, path))
        data = startup_trace(path)
        time_us = (data[:, 0] - EN_RISE_S) * 1e6
        for index, (name, colour) in enumerate(
                [("T0", "tab:blue"), ("T7", "tab:red"), ("VPRE", "tab:green"),
                 ("NW", "black")], start=1):
            axis.plot(time_us, data[:, index], color=colour, label=name, linewidth=1)
        taps = settle[corner]["t_taps_us"]
        well = settle[corner]["t_settle_us"]
        axis.axvline(taps, color="0.5", linestyle=":", linewidth=0.8)
        axis.axvline(well, color="0.3", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}: taps {taps:.1f} us, NW {well:.1f} us")
        axis.set_xlim(-1, 20)
        axis.set_xlabel("time after EN rises (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[1].legend(loc="lower right", frameon=False, ncol=2)
    fig.suptitle("Start-up after EN: taps within 1 mV (dotted), NW within 2 mV (dashed)",
                 fontsize=9)
    save(fig, "startup", run_name, " and ".join(sorted(kinds)), out)


# plot the code table of the 24 patterns at tt
def plot_codes(run, run_name, out):
    print("plots: code table at tt")
    path = folder(run, "column", "tt")
    kind = netlist_kind(run, path)
    try:
        time, waves = column.read_waves(need(path / "column.txt"))
        results, totals = column.evaluate(time, waves, column.load_patterns(), corner_vdd(path))
    except RecordError as error:
        raise PlotError(str(error)) from error

    fig = new_figure(3.6)
    axis = fig.add_axes([0.09, 0.27, 0.89, 0.63])
    positions = np.arange(len(results))
    ideal = [r["ideal"] for r in results]
    axis.plot(positions, ideal, "s", markersize=8, markerfacecolor="none", color="0.4",
              label="ideal clipped sum")
    read = [(k, r["code"]) for k, r in enumerate(results) if r["code"] is not None]
    right = [(k, code) for k, code in read if code == results[k]["ideal"]]
    wrong = [(k, code) for k, code in read if code != results[k]["ideal"]]
    undecided = [k for k, r in enumerate(results) if r["code"] is None]
    if right:
        axis.plot(*zip(*right), "o", markersize=4, color="tab:blue", label="read, right")
    if wrong:
        axis.plot(*zip(*wrong), "o", markersize=5, color="tab:red", label="read, wrong")
    if undecided:
        axis.plot(undecided, [-4.6] * len(undecided), "x", color="tab:red",
                  label="undecided")
    axis.set_xticks(positions)
    axis.set_xticklabels([r["name"] for r in results], rotation=90, fontsize=7)
    axis.set_yticks(range(-4, 4))
    axis.set_ylim(-4.8, 4.6)
    axis.set_xlim(-0.7, len(results) - 0.3)
    axis.set_ylabel("code")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", ncol=3, frameon=False)
    axis.set_title(f"Codes of the 24 patterns (p cells at +1, m at -1), tt: "
                   f"{totals['code_errors']} wrong, {totals['power_uw']:.2f} uW")
    save(fig, "codes", run_name, kind, out)


# read and plot the thresholds against the input common mode, model and transistors
def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from error


def number(record, key, path):
    value = record.get(key) if isinstance(record, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{path}: {key} is missing or not a number")
    return float(value)


def model_corner(run, corner):
    """Tap differences, transistor thresholds by common mode and model parameters."""
    path = folder(run, "model", corner)
    blocks = read_json(path / "blocks.json")
    fitted = read_json(path / "fit.json")

    taps = blocks.get("taps") if isinstance(blocks, dict) else None
    if not isinstance(taps, dict):
        raise PlotError(f"{path / 'blocks.json'}: taps are missing")
    differences = [number(taps, f"T{j}", path / "blocks.json")
                   - number(taps, f"T{7 - j}", path / "blocks.json") for j in range(7)]

    thresholds = blocks.get("thresholds")
    if not isinstance(thresholds, dict) or not thresholds:
        raise PlotError(f"{path / 'blocks.json'}: thresholds are missing")
    points = {}
    for key, values in thresholds.items():
        try:
            common_mode = float(key)
        except ValueError as error:
            raise PlotError(f"{path / 'blocks.json'}: common mode {key!r}") from error
        if (not isinstance(values, list) or len(values) != 7
                or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)):
            raise PlotError(f"{path / 'blocks.json'}: thresholds at {key} are not 7 numbers")
        points[common_mode] = values

    offsets = fitted.get("vos") if isinstance(fitted, dict) else None
    if (not isinstance(offsets, list) or len(offsets) != 7
            or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in offsets)):
        raise PlotError(f"{path / 'fit.json'}: vos is not 7 numbers")
    a1 = number(fitted, "a1", path / "fit.json")
    a2 = number(fitted, "a2", path / "fit.json")
    return path, differences, points, (a1, a2, offsets)


def model_threshold(parameters, difference, offset, common_mode):
    a1, a2, _ = parameters
    gain = 1 + a1 * (common_mode - 0.6) + a2 * (common_mode - 0.6) ** 2
    return gain * difference + offset


def plot_thresholds(run, run_name, out):
    print("plots: thresholds against common mode")
    fig = new_figure(3.6)
    left, right = fig.subplots(1, 2, gridspec_kw={"width_ratios": [1.0, 1.0]})
    fig.subplots_adjust(left=0.10, right=0.98, top=0.86, bottom=0.22, wspace=0.32)
    sweep = np.linspace(0.45, 0.75, 61)
    kinds = set()

    # every latch at tt
    path, differences, points, parameters = model_corner(run, "tt")
    kinds.add(netlist_kind(run, path))
    colours = plt.cm.viridis(np.linspace(0, 0.9, 7))
    common_modes = sorted(points)
    for j in range(7):
        line = model_threshold(parameters, differences[j], parameters[2][j], sweep)
        left.plot(sweep, line * 1e3, color=colours[j], linewidth=1)
        left.plot(common_modes, [points[v][j] * 1e3 for v in common_modes], "o",
                  color=colours[j], markersize=3.5)
        left.text(sweep[-1] + 0.008, line[-1] * 1e3, str(j), va="center", fontsize=7)
    left.set_xlim(0.43, 0.78)
    left.set_title("tt, latches 0 to 6")
    left.set_ylabel("threshold INP - INN (mV)")

    # outer latches at every corner, against their tap difference
    for corner in CORNERS:
        path, differences, points, parameters = model_corner(run, corner)
        kinds.add(netlist_kind(run, path))
        common_modes = sorted(points)
        for j, marker in ((0, "v"), (6, "^")):
            line = model_threshold(parameters, differences[j], parameters[2][j], sweep)
            right.plot(sweep, (line - differences[j]) * 1e3, color=COLOURS[corner],
                       linewidth=1, label=corner if j == 0 else None)
            right.plot(common_modes, [(points[v][j] - differences[j]) * 1e3
                                      for v in common_modes],
                       marker, color=COLOURS[corner], markersize=3.5)
    right.axhline(0, color="0.5", linewidth=0.6)
    right.plot([], [], "v", color="0.3", markersize=3.5, label="latch 0")
    right.plot([], [], "^", color="0.3", markersize=3.5, label="latch 6")
    right.set_title("outer latches, every corner")
    right.set_ylabel("threshold - (T_j - T_(7-j)) (mV)")
    right.legend(loc="best", frameon=False, ncol=2)

    for axis in (left, right):
        axis.set_xlabel("input common mode (V)")
        axis.grid(True, linewidth=0.3)
    fig.suptitle("Thresholds: model (lines) and transistors (points)", fontsize=9)
    save(fig, "thresholds", run_name, "transistor points from the " + " and ".join(sorted(kinds)),
         out)


PLOTS = {"loop": plot_loop, "startup": plot_startup, "codes": plot_codes,
         "thresholds": plot_thresholds}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the folders of one run")
    parser.add_argument("run", nargs="?", type=Path, default=RUN,
                        help="out folder of signoff run or sim (default build/signoff/nikread)")
    parser.add_argument("--only", choices=sorted(PLOTS), help="make this plot alone")
    parser.add_argument("--run-name", help="the command that made the run, for the captions")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the PNGs (default doc)")
    args = parser.parse_args(argv)

    run = args.run.resolve()
    if not (run / "spec").is_dir():
        print(f"plots: {run / 'spec'}: run folder is missing", file=sys.stderr)
        return 1
    run_name = args.run_name or (
        "signoff run signoff/nikread.toml" if run == RUN else f"run in {args.run}")

    names = [args.only] if args.only else list(PLOTS)
    failed = 0
    for name in names:
        try:
            PLOTS[name](run, run_name, args.out)
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"plots: {failed} of {len(names)} plots failed", file=sys.stderr)
        return 1
    print(f"plots: {len(names)} plots made")
    return 0


if __name__ == "__main__":
    sys.exit(main())
