"""Model records tool cases"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "model_records.py"
CORNERS = {"tt": 1.2, "ss_cold": 1.14, "ff_hot": 1.26, "fs_cold": 1.14, "sf_hot": 1.26}


def ideal_fit(vdd):
    """Parameters of a read-out with ideal latches and an exact column law."""
    step = vdd / 37.5
    return {
        "k_u": 2 * step / vdd, "k_cm": 0.30 / (16 * vdd), "vpre": 0.375 * vdd,
        "a1": 0.0, "a2": 0.0, "vos": [0.0] * 7, "sigma": [0.0] * 7,
        "sigma_n": 0.0, "kick": 0.0, "vdd": vdd,
        "dt": list((np.arange(7) - 3.5) * 2 * step),
    }


def write_run(folder, fits):
    for corner, params in fits.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "fit.json").write_text(json.dumps(params))


def run_tool(folder, out):
    return subprocess.run([sys.executable, str(TOOL), str(folder), "--out", str(out)],
                          capture_output=True, text=True)


def test_ideal_read_out_reads_every_draw_exactly(tmp_path):
    run = tmp_path / "model"
    write_run(run, {corner: ideal_fit(vdd) for corner, vdd in CORNERS.items()})
    out = tmp_path / "records.rst"
    result = run_tool(run, out)
    assert result.returncode == 0, result.stderr
    assert "tt: 300 of 300 draws exact, 300 within 1 LSB" in result.stdout

    text = out.read_text()
    assert f"python3 tools/model_records.py {run.resolve()}" in text
    assert "comes from the threshold model" in text
    assert "ss_cold: every draw reads every pattern exactly." in text
    assert "- tt: total 0.0 mV, below 32 mV (exact code)." in text


def test_offset_latch_fails_the_patterns_it_should(tmp_path):
    fits = {corner: ideal_fit(vdd) for corner, vdd in CORNERS.items()}
    # latch 4 at +1.5 units instead of +0.5 reads sum +1 as 0
    fits["ff_hot"]["vos"][4] = 2 * 1.26 / 37.5
    run = tmp_path / "model"
    write_run(run, fits)
    out = tmp_path / "records.rst"
    result = run_tool(run, out)
    assert result.returncode == 0, result.stderr
    assert "ff_hot: 0 of 300 draws exact, 300 within 1 LSB" in result.stdout
    text = out.read_text()
    assert "- p1m0 (ideal +1) reads +0 in 300" in text
    assert "- p6m5 (ideal +1) reads +0 in 300" in text
    assert "- p2m0 (ideal +2) reads +1 in 300" not in text


def test_missing_corner_fails_and_writes_nothing(tmp_path):
    fits = {corner: ideal_fit(vdd) for corner, vdd in CORNERS.items() if corner != "fs_cold"}
    run = tmp_path / "model"
    write_run(run, fits)
    out = tmp_path / "records.rst"
    result = run_tool(run, out)
    assert result.returncode == 1
    assert "fs_cold/fit.json" in result.stderr
    assert not out.exists()


def test_garbled_fit_fails(tmp_path):
    fits = {corner: ideal_fit(vdd) for corner, vdd in CORNERS.items()}
    fits["tt"]["sigma"] = fits["tt"]["sigma"][:6]
    run = tmp_path / "model"
    write_run(run, fits)
    result = run_tool(run, tmp_path / "records.rst")
    assert result.returncode == 1
    assert "sigma holds 6 values, expected 7" in result.stderr
