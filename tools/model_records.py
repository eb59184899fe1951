#!/usr/bin/env python3
"""Long records on the threshold model"""

import argparse
import sys
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# run from any folder without installing the package
sys.path.insert(0, str(ROOT))

from nikread import model  # noqa: E402
from nikread.column import load_patterns  # noqa: E402
from nikread.thresholds import RecordError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
RUN = ROOT / "build" / "signoff" / "nikread" / "spec" / "model"
OUTPUT = ROOT / "doc" / "model_records.rst"
DRAWS = 300
SEED = 20
COMMON_MODES = np.round(np.arange(0.45, 0.7501, 0.01), 3)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def table(header, rows):
    """An RST simple table, every cell right-aligned but the first."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        first = row[0].ljust(widths[0])
        rest = [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        return "  ".join([first] + rest).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in cells[1:]] + [rule])


# code table

def draw_codes(params, patterns, rng):
    """Codes of every pattern for each draw, one row a draw."""
    vdd = params["vdd"]
    sigma = np.array(params["sigma"])
    codes = np.empty((DRAWS, len(patterns)), dtype=int)
    for draw in range(DRAWS):
        # mismatch stays with its column, while noise is new at every conversion
        mismatch = rng.normal(0.0, sigma)
        for index, row in enumerate(patterns):
            vcm = model.common_mode(int(row["active"]), params["vpre"], params["k_cm"], vdd)
            delta_v = model.line_voltage(int(row["sum"]), params["k_u"], vdd)
            noise = rng.normal(0.0, params["sigma_n"], model.LATCHES)
            vth = model.thresholds(params, vcm) + mismatch + noise
            codes[draw, index] = model.code(delta_v, vth, 0.0)
    return codes


def code_record(params, patterns, corner_index):
    rng = np.random.default_rng([SEED, corner_index])
    codes = draw_codes(params, patterns, rng)
    ideal = np.array([int(row["code"]) for row in patterns])
    error = np.abs(codes - ideal)
    failures = []
    for index, row in enumerate(patterns):
        wrong = Counter(int(c) for c in codes[:, index] if c != ideal[index])
        if wrong:
            read = ", ".join(f"{c:+d} in {n}" for c, n in sorted(wrong.items()))
            failures.append(f"{row['name']} (ideal {ideal[index]:+d}) reads {read}")
    return {
        "exact": int(np.sum(np.all(error == 0, axis=1))),
        "within": int(np.sum(np.all(error <= 1, axis=1))),
        "exact_by_pattern": [int(n) for n in np.sum(error == 0, axis=0)],
        "within_by_pattern": [int(n) for n in np.sum(error <= 1, axis=0)],
        "failures": failures,
    }


def code_section(corners, records, patterns):
    yields = [[corner, f"{records[corner]['exact']} ({records[corner]['exact'] / DRAWS:.1%})",
               f"{records[corner]['within']} ({records[corner]['within'] / DRAWS:.1%})"]
              for corner in corners]
    by_pattern = []
    for index, row in enumerate(patterns):
        by_pattern.append([row["name"], row["active"], f"{int(row['code']):+d}"] + [
            f"{records[corner]['exact_by_pattern'][index]}"
            f" / {records[corner]['within_by_pattern'][index]}" for corner in corners])

    lines = [
        "Code table",
        "----------",
        "",
        f"Each corner has {DRAWS} draws, and each draw is one column of the read-out. Latch j",
        "takes the model threshold at the pattern's common mode plus its own mismatch, a normal",
        "draw of sigma σ_j that stays with the column for all 24 patterns. Every conversion adds",
        "input noise, a normal draw of sigma σ_n for each latch. The pattern sets the line",
        "voltage u·s and the common mode VPRE + k_cm·VDD·n, and the code is the bubble-corrected",
        "ones count of the seven comparisons. The thresholds were found with the lines moving at the",
        "strobe, so they hold the kick already and the table adds none. The draws",
        f"come from numpy's default_rng seeded with ({SEED}, corner index).",
        "",
        "A draw counts as exact when all 24 patterns give the ideal clipped code, and as within",
        "1 LSB when none is further off than one code.",
        "",
        table(["corner", f"exact draws of {DRAWS}", f"draws within 1 LSB of {DRAWS}"], yields),
        "",
        f"Each cell below gives the draws of {DRAWS} that read the pattern exactly, then those",
        "within 1 LSB.",
        "",
        table(["pattern", "cells", "code"] + list(corners), by_pattern),
        "",
        "Failures",
        "~~~~~~~~",
        "",
        "Each line counts the draws that read a pattern wrong, by the code they read.",
        "",
    ]
    for corner in corners:
        if records[corner]["failures"]:
            lines.append(f"{corner}:")
            lines.append("")
            lines += [f"- {failure}" for failure in records[corner]["failures"]]
        else:
            lines.append(f"{corner}: every draw reads every pattern exactly.")
        lines.append("")
    return lines


# thresholds against common mode

def threshold_section(corners, fits):
    lines = [
        "Thresholds against common mode",
        "------------------------------",
        "",
        "The model thresholds V_th,j(VCM) = g(VCM)·ΔT_j + V_os,j in mV, without mismatch or",
        "noise, from 0.45 to 0.75 V in 10 mV steps.",
        "",
    ]
    for corner in corners:
        rows = [[f"{vcm:.2f}"] + [f"{v * 1e3:.1f}" for v in model.thresholds(fits[corner], vcm)]
                for vcm in COMMON_MODES]
        lines += [corner, "~" * len(corner), "",
                  table(["VCM (V)"] + [f"latch {j}" for j in range(model.LATCHES)], rows), ""]
    return lines


# error budget

def budget_section(corners, fits):
    entries = [model.budget(fits[corner], corner) for corner in corners]
    names = list(entries[0]["sources"])
    rows = [[name] + [f"{entry['sources'][name]:.1f}" for entry in entries] for name in names]
    rows.append(["deterministic sum"] + [f"{entry['deterministic_mv']:.1f}" for entry in entries])
    rows.append(["RSS of noise and mismatch"] + [f"{entry['random_mv']:.1f}" for entry in entries])
    rows.append(["total"] + [f"{entry['total_mv']:.1f}" for entry in entries])
    lines = [
        "Error budget",
        "------------",
        "",
        "The sources at the outer tap in mV, referred to the input. The total is the sum of the",
        "deterministic sources plus the RSS of noise (3σ_n) and the outer latches' larger",
        f"mismatch (3.6σ). It is held against {model.EXACT_MV:.0f} mV for an exact code and",
        f"{model.WITHIN_LSB_MV:.0f} mV for a code within 1 LSB.",
        "",
        table(["source"] + list(corners), rows),
        "",
    ]
    lines += [f"- {entry['corner']}: total {entry['total_mv']:.1f} mV, {model.verdict(entry)}."
              for entry in entries]
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the threshold model")
    parser.add_argument("run", nargs="?", default=str(RUN),
                        help="model bench run folder holding CORNER/fit.json")
    parser.add_argument("--out", default=str(OUTPUT), help="file to write")
    args = parser.parse_args(argv)
    run = Path(args.run)

    # read every corner's fit before writing anything
    try:
        fits = {}
        for corner in CORNERS:
            fits[corner] = model.read_params(run / corner / "fit.json")
            print(f"model_records: {corner}: read {shown(run / corner / 'fit.json')}")
        patterns = load_patterns()
    except RecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    # draw the code table
    records = {}
    for index, corner in enumerate(CORNERS):
        records[corner] = code_record(fits[corner], patterns, index)
        print(f"model_records: {corner}: {records[corner]['exact']} of {DRAWS} draws exact, "
              f"{records[corner]['within']} within 1 LSB")

    command = "python3 tools/model_records.py " + shown(run)
    lines = [
        "Model records",
        "=============",
        "",
        ".. Generated by tools/model_records.py; do not edit by hand.",
        "",
        "Every figure in this file comes from the threshold model, not from a simulation of",
        f"transistors. The file was made by ``{command}`` (``make model-records``) from the",
        f"parameters that the model bench fitted at each corner, read from ``{shown(run)}``.",
        "You can remake it after a run of the model bench at all five corners.",
        "",
    ]
    lines += code_section(CORNERS, records, patterns)
    lines += threshold_section(CORNERS, fits)
    lines += budget_section(CORNERS, fits)

    out = Path(args.out)
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(f"model_records: wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
