"""Sequencer phase check cases"""

from pathlib import Path

import numpy as np
import pytest

from nikread.phases import WaveError, analyse, main, read_waves, worst_count

CASES = Path(__file__).parent / "cases" / "waves"
VDD = 1.2
STATE = 250e-9
EDGE = 0.5e-9


def pulse(time, start, stop):
    """A phase high from start to stop with 0.5 ns ramps."""
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - stop) / EDGE, 0, 1)
    return VDD * (rise - fall)


def sequence(conversions=3, drv_shift=0.0, glitch=None, plate_kick=0.0):
    """Ideal phases: PRE in S0, DRV from mid S1 to mid S3, STB in S2, CAP in S3."""
    time = np.arange(0, conversions * 4 * STATE + STATE, 0.1e-9)
    waves = {name: np.zeros_like(time) for name in ("pre", "drv", "stb", "cap")}
    for k in range(conversions + 1):
        base = k * 4 * STATE
        waves["pre"] += pulse(time, base, base + STATE)
        waves["drv"] += pulse(time, base + 1.5 * STATE + drv_shift, base + 3.5 * STATE)
        waves["stb"] += pulse(time, base + 2 * STATE, base + 3 * STATE)
        waves["cap"] += pulse(time, base + 3 * STATE, base + 4 * STATE)
    if glitch is not None:
        waves["drv"] -= pulse(time, glitch, glitch + 0.3e-9)

    # lines follow DRV, with an optional step just after each strobe
    waves["lp"] = 0.45 + 0.3 * waves["drv"] / VDD
    waves["ln"] = waves["lp"].copy()
    for k in range(conversions + 1):
        strobe = k * 4 * STATE + 2 * STATE
        waves["lp"] += plate_kick * pulse(time, strobe + 2e-9, strobe + 40e-9) / VDD
    waves["time"] = time
    return waves


def write(path, waves):
    names = ["time", "pre", "drv", "stb", "cap", "lp", "ln"]
    header = " ".join(["time"] + [f"v({name})" for name in names[1:]])
    rows = np.column_stack([waves[name] for name in names])
    np.savetxt(path, rows, header=header, comments="", fmt="%.10e")


# known answers
def test_clean_sequence():
    figures = analyse(sequence(), VDD)
    assert figures["conversions"] == 3
    assert figures["drv_edges"] == 2
    assert figures["phase_errors"] == 0
    assert figures["gap_min_ns"] == pytest.approx(125, abs=0.2)
    assert figures["gap_max_ns"] == pytest.approx(125, abs=0.2)
    assert figures["plate_step_mv"] < 1e-6


def test_late_drive_shortens_one_gap():
    # DRV 20 ns late: PRE-DRV grows to 145 ns, DRV-STB shrinks to 105 ns
    figures = analyse(sequence(drv_shift=20e-9), VDD)
    assert figures["gap_min_ns"] == pytest.approx(105, abs=0.2)
    assert figures["gap_max_ns"] == pytest.approx(145, abs=0.2)


def test_drive_glitch_at_strobe():
    # a 0.3 ns dip of DRV as STB rises in the second conversion, the hazard of a clock-gated DRV
    strobe = 4 * STATE + 2 * STATE
    figures = analyse(sequence(glitch=strobe - 0.1e-9), VDD)
    assert figures["drv_edges"] == 4
    assert figures["phase_errors"] == 1
    assert figures["plate_step_mv"] > 100


def test_plate_step_size_and_sign():
    # +20 mV and -20 mV on LP 2 ns after the strobe both read 20 mV, not 40 or 10
    for kick in (0.02, -0.02):
        figures = analyse(sequence(plate_kick=kick), VDD)
        assert figures["plate_step_mv"] == pytest.approx(20, rel=0.01)


def test_swapped_strobe_and_drive_is_an_error():
    waves = sequence()
    waves["drv"], waves["stb"] = waves["stb"], waves["drv"]
    figures = analyse(waves, VDD)
    assert figures["phase_errors"] == 3
    assert "gap_min_ns" not in figures


def test_worst_count_in_both_orders():
    assert worst_count([2, 4, 2], 2) == 4
    assert worst_count([4, 2, 2], 2) == 4
    assert worst_count([2, 0], 2) == 0
    assert worst_count([0, 2], 2) == 0
    assert worst_count([0, 4], 2) == 4
    assert worst_count([4, 0], 2) == 4


# records on disk
def test_record_round_trip(tmp_path, capsys):
    path = tmp_path / "seq_phases.txt"
    write(path, sequence())
    assert main([str(path), "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "drv_edges = 2" in printed
    assert "phase_errors = 0" in printed


def test_missing_record_fails(tmp_path):
    with pytest.raises(WaveError):
        read_waves(tmp_path / "absent.txt")
    assert main([str(tmp_path / "absent.txt"), "1.2"]) == 1


def test_garbled_record_fails():
    with pytest.raises(WaveError):
        read_waves(CASES / "garbled.txt")
    assert main([str(CASES / "garbled.txt"), "1.2"]) == 1


def test_record_without_a_line_fails():
    with pytest.raises(WaveError, match="missing ln"):
        read_waves(CASES / "no_ln.txt")


def test_one_conversion_is_too_short():
    waves = sequence()
    short = waves["time"] < 3.5 * STATE
    with pytest.raises(WaveError):
        analyse({name: value[short] for name, value in waves.items()}, VDD)


def test_unknown_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = tmp_path / "seq_phases.txt"
    write(path, sequence())
    assert main([str(path)]) == 2
