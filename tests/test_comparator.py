"""Comparator figure cases"""

import shutil
from pathlib import Path

import pytest

from nikread.comparator import main, offsets, outer_shift, read_reference
from nikread.thresholds import RecordError

CASES = Path(__file__).parent / "cases" / "comparator"


# known thresholds, each record crossing exactly at its nominal value
def test_outer_shift_picks_the_wider_outer_tap():
    shift, thresholds = outer_shift(CASES / "cmshift")
    assert shift == pytest.approx(0.030, abs=1e-6)
    assert thresholds[0, "0.45"] == pytest.approx(-0.250, abs=1e-6)
    assert thresholds[6, "0.75"] == pytest.approx(0.150, abs=1e-6)


def test_outer_shift_in_the_other_order(tmp_path):
    # swap the taps' records so that the wider spread sits on tap 6
    for name in ("0.45", "0.6", "0.75"):
        shutil.copy(CASES / "cmshift" / f"record0_{name}.txt", tmp_path / f"record6_{name}.txt")
        shutil.copy(CASES / "cmshift" / f"record6_{name}.txt", tmp_path / f"record0_{name}.txt")
    shift, _ = outer_shift(tmp_path)
    assert shift == pytest.approx(0.030, abs=1e-6)


def test_offsets_subtract_the_present_tap_difference():
    values = offsets(CASES / "offset", range(7))
    assert values[5] == pytest.approx(-0.012, abs=1e-6)
    assert values[2] == pytest.approx(0.008, abs=1e-6)


def test_offset_report_gives_the_worst_magnitude(capsys):
    assert main(["offset", str(CASES / "offset")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "max_abs_offset_mv = 12.00" in lines
    assert "offset_tap5_mv = -12.00" in lines


def test_sigma_report_uses_the_mid_tap(capsys):
    assert main(["sigma", str(CASES / "offset")]) == 0
    assert capsys.readouterr().out.strip() == "offset_mv = 1.00"


def test_missing_record_fails(capsys):
    assert main(["offset", str(CASES / "missing")]) == 1
    assert "max_abs_offset_mv" not in capsys.readouterr().out


def test_garbled_reference_fails(tmp_path):
    (tmp_path / "reference3.txt").write_text("0.01 0.02\n")
    with pytest.raises(RecordError):
        read_reference(tmp_path / "reference3.txt")


def test_empty_folder_fails(tmp_path, capsys):
    assert main(["cmshift", str(tmp_path)]) == 1
    assert "outer_shift_mv" not in capsys.readouterr().out


# a stop and a miss both fail, each with its own reason
def test_stopped_transient_fails_as_a_stop(tmp_path, capsys):
    shutil.copytree(CASES / "cmshift", tmp_path, dirs_exist_ok=True)
    (tmp_path / "stopped.txt").write_text("9.1234e-06 9.5e-06\n")
    assert main(["cmshift", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "outer_shift_mv" not in captured.out
    assert "stopped at 9.123 us (simulator stop)" in captured.err


def test_garbled_stop_record_still_fails_as_a_stop(tmp_path, capsys):
    shutil.copytree(CASES / "cmshift", tmp_path, dirs_exist_ok=True)
    (tmp_path / "stopped.txt").write_text("stopped\n")
    assert main(["cmshift", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "outer_shift_mv" not in captured.out
    assert "unreadable time 'stopped'" in captured.err
    assert "Traceback" not in captured.err


def test_missed_search_fails_as_a_miss(tmp_path, capsys):
    shutil.copytree(CASES / "offset", tmp_path, dirs_exist_ok=True)
    (tmp_path / "missed.txt").write_text("0\n")
    assert main(["offset", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "max_abs_offset_mv" not in captured.out
    assert "missed 1 threshold(s)" in captured.err
    assert "stopped" not in captured.err
