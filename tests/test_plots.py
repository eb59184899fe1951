"""Datasheet plot script cases"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_model_run(run, vdd=1.2):
    """A made-up model run at every corner, thresholds exactly on a known curve."""
    taps = {f"T{j}": vdd / 2 + (j - 3.5) * vdd / 37.5 for j in range(8)}
    taps["VPRE"] = 0.375 * vdd
    offsets = [0.001 * (j - 3) for j in range(7)]
    for corner in CORNERS:
        thresholds = {}
        for key in ("0.45", "0.525", "0.6", "0.675", "0.75"):
            gain = 1 + 0.3 * (float(key) - 0.6)
            thresholds[key] = [gain * (taps[f"T{j}"] - taps[f"T{7 - j}"]) + offsets[j]
                               for j in range(7)]
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "blocks.json").write_text(json.dumps({"taps": taps, "thresholds": thresholds}))
        (folder / "fit.json").write_text(json.dumps({"a1": 0.3, "a2": 0.0, "vos": offsets}))
    (run / "netlists").mkdir()
    (run / "netlists" / "core.schematic.spice").write_text("* core\n")


# a run folder that is not there
def test_missing_run(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path / "png")]) == 1
    assert "absent" in capsys.readouterr().err


# every plot names the first input it misses
def test_missing_bench(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "png")]) == 1
    err = capsys.readouterr().err
    for bench in ("loop", "loopstart", "column", "model"):
        assert str(tmp_path / "spec" / bench / "tt") in err
    assert "4 of 4 plots failed" in err
    assert not (tmp_path / "png").exists() or not any((tmp_path / "png").iterdir())


# thresholds from a complete model run
def test_thresholds(tmp_path):
    write_model_run(tmp_path)
    assert plots.main([str(tmp_path), "--only", "thresholds", "--out",
                       str(tmp_path / "png")]) == 0
    image = tmp_path / "png" / "thresholds.png"
    assert 0 < image.stat().st_size < 80 * 1024


# the model line is the architecture's threshold law
def test_model_threshold():
    line = plots.model_threshold((0.5, 2.0, None), 0.2, 0.01, 0.7)
    assert line == pytest.approx((1 + 0.5 * 0.1 + 2.0 * 0.01) * 0.2 + 0.01)


# one corner's fit left out
def test_missing_fit(tmp_path, capsys):
    write_model_run(tmp_path)
    (tmp_path / "spec" / "model" / "ss_cold" / "fit.json").unlink()
    assert plots.main([str(tmp_path), "--only", "thresholds", "--out",
                       str(tmp_path / "png")]) == 1
    assert str(tmp_path / "spec" / "model" / "ss_cold" / "fit.json") in capsys.readouterr().err


# a record with a threshold list of the wrong length
def test_short_thresholds(tmp_path, capsys):
    write_model_run(tmp_path)
    path = tmp_path / "spec" / "model" / "tt" / "blocks.json"
    blocks = json.loads(path.read_text())
    blocks["thresholds"]["0.6"] = blocks["thresholds"]["0.6"][:6]
    path.write_text(json.dumps(blocks))
    assert plots.main([str(tmp_path), "--only", "thresholds", "--out",
                       str(tmp_path / "png")]) == 1
    assert "not 7 numbers" in capsys.readouterr().err
