"""Model bench cases: headers, kick, records and the draw deck"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nikread.model_bench import (figures, line_kick, mismatch_header, read_kick, read_named,
                                 strobe_edges)
from nikread.thresholds import RecordError

ROOT = Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

HEADER = f"""* ss_cold
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 0
.param vdd=1.14
"""


# mismatch header
def test_mismatch_header_switches_the_kit_sections():
    text = mismatch_header(HEADER)
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {MODELS}/cornerRES.lib res_wcs_mismatch" in text
    assert f".lib {MODELS}/cornerDIO.lib dio_ss\n" in text
    assert "seed" not in text
    assert "method=gear reltol=1e-4" in text


def test_mismatch_header_refuses_a_header_without_the_sections():
    with pytest.raises(RecordError):
        mismatch_header("* empty\n.temp 27\n")


# strobe edges and kick
def waveform(kick):
    """Two strobes at 0.1 and 1.1 us; the line difference steps by kick 1 ns after each."""
    time_points = np.arange(0, 2e-6, 0.25e-9)
    strobe = np.where((time_points % 1e-6) >= 100e-9, 1.2, 0.0)
    strobe[(time_points % 1e-6) >= 350e-9] = 0.0
    difference = np.where((time_points % 1e-6) >= 101e-9, kick, 0.0)
    return time_points, strobe, difference


def test_strobe_edges_at_half_supply():
    time_points, strobe, _ = waveform(0.002)
    edges = strobe_edges(time_points, strobe, 1.2)
    assert edges == pytest.approx([100e-9 - 0.125e-9, 1.1e-6 - 0.125e-9], abs=1e-12)


def test_line_kick_keeps_its_sign():
    time_points, strobe, difference = waveform(-0.003)
    edge = strobe_edges(time_points, strobe, 1.2)[1]
    assert line_kick(time_points, difference, edge) == pytest.approx(-0.003)


def test_read_kick_takes_the_largest_pair_after_the_first_strobe(tmp_path):
    time_points, strobe, difference = waveform(0.002)
    first = time_points < 1e-6

    # wrdata's layout, a time column before every vector; latch 4 moves three times as far,
    # and latch 2 five times as far at the first strobe alone, which is left out
    layout = [time_points, strobe]
    for latch in range(7):
        moved = difference * (3.0 if latch == 4 else 1.0)
        if latch == 2:
            moved = np.where(first, difference * 5.0, moved)
        layout += [time_points, 0.6 + moved / 2, time_points, 0.6 - moved / 2]
    np.savetxt(tmp_path / "lines.txt", np.column_stack(layout))
    assert read_kick(tmp_path / "lines.txt", 1.2) == pytest.approx(0.006)


def test_read_kick_refuses_a_short_file(tmp_path):
    np.savetxt(tmp_path / "lines.txt", np.zeros((10, 4)))
    with pytest.raises(RecordError):
        read_kick(tmp_path / "lines.txt", 1.2)


# named values
def test_read_named_needs_every_name(tmp_path):
    (tmp_path / "column.txt").write_text("unit_mv 64.1\ncm_0_v 0.45\n")
    with pytest.raises(RecordError):
        read_named(tmp_path / "column.txt", ("unit_mv", "cm_0_v", "cm_16_v"))


def test_read_named_refuses_a_value_that_is_not_a_number(tmp_path):
    (tmp_path / "column.txt").write_text("unit_mv nan\ncm_0_v 0.45\ncm_16_v 0.75\n")
    with pytest.raises(RecordError):
        read_named(tmp_path / "column.txt", ("unit_mv", "cm_0_v", "cm_16_v"))


# printed figures
def test_figures_print_volts_in_millivolts_and_lists_by_latch():
    lines = figures({"k_u": 0.0533, "vos": [0.001] * 7, "sigma_n": 0.0004, "name": "tt"})
    assert "k_u = 0.0533" in lines
    assert "vos6_mv = 1" in lines
    assert "sigma_n_mv = 0.4" in lines
    assert len(lines) == 9


# committed draw decks
@pytest.mark.parametrize("latch", [0, 3, 6])
def test_draw_deck_is_the_generator_output(latch):
    deck = (ROOT / f"benches/model/draws{latch}.sp").read_text()
    draws = re.search(r"make_draws\.py (\d+) (\d+)", deck.splitlines()[1]).groups()
    assert draws[0] == str(latch)
    made = subprocess.run([sys.executable, str(ROOT / "benches/model/make_draws.py"), *draws],
                          capture_output=True, text=True, check=True).stdout
    assert made == deck
