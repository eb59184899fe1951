"""Loop-gain post script cases"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from nikread.loopgain import LoopError, low_frequency_gain_db, main, phase_margin, read_loop

CASES = Path(__file__).parent / "cases" / "loop"


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_record(path, frequency, gain):
    with open(path, "w") as handle:
        handle.write(" frequency       tre             tim\n")
        for f, t in zip(frequency, gain):
            handle.write(f" {f:.8e} {t.real:.8e} {t.imag:.8e}\n")


def exact_margin(dc_gain, first, second):
    unity = brentq(lambda f: abs(two_pole(f, dc_gain, first, second)) - 1, first, 1e9)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


# known two-pole loops
@pytest.mark.parametrize("second", [50e3, 200e3])
def test_two_pole_margin(tmp_path, second):
    frequency = np.logspace(0, 8, 161)
    gain = two_pole(frequency, 300.0, 500.0, second)
    write_record(tmp_path / "loop.txt", frequency, gain)
    print(f"two poles at 500 Hz and {second:.0f} Hz")

    unity, margin = phase_margin(*read_loop(tmp_path / "loop.txt"))
    expected_unity, expected_margin = exact_margin(300.0, 500.0, second)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_double_gain_moves_margin():
    frequency = np.logspace(0, 8, 161)
    _, single = phase_margin(frequency, two_pole(frequency, 300.0, 500.0, 100e3))
    _, double = phase_margin(frequency, two_pole(frequency, 600.0, 500.0, 100e3))
    assert single - double > 5


def test_low_frequency_gain():
    frequency = np.logspace(0, 8, 161)
    gain = two_pole(frequency, 300.0, 500.0, 100e3)
    assert low_frequency_gain_db(gain) == pytest.approx(20 * math.log10(300.0), abs=0.01)


# loops that give no margin
def test_positive_feedback_refused():
    frequency = np.logspace(0, 8, 161)
    with pytest.raises(LoopError, match="not negative feedback"):
        phase_margin(frequency, -two_pole(frequency, 300.0, 500.0, 100e3))


def test_clamped_loop_has_no_margin(capsys):
    frequency, gain = read_loop(CASES / "clamped.txt")
    assert phase_margin(frequency, gain) is None
    assert main([str(CASES / "clamped.txt")]) == 0
    output = capsys.readouterr().out
    assert "loop_gain_db = -40.18" in output
    assert "pm_deg" not in output


def test_gain_above_unity_everywhere_has_no_margin():
    frequency = np.logspace(0, 3, 31)
    assert phase_margin(frequency, two_pole(frequency, 300.0, 500.0, 100e3)) is None


# bad records
@pytest.mark.parametrize("name", ["garbled.txt", "two_columns.txt", "missing.txt"])
def test_bad_record_fails(name, capsys):
    with pytest.raises(LoopError):
        read_loop(CASES / name)
    assert main([str(CASES / name)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_falling_frequency_refused(tmp_path):
    frequency = np.array([10.0, 1.0])
    write_record(tmp_path / "loop.txt", frequency, np.array([10.0 + 0j, 5.0 + 0j]))
    with pytest.raises(LoopError, match="rising"):
        read_loop(tmp_path / "loop.txt")
