"""Column pattern table cases"""

import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests" / "cases" / "patterns.csv"


def rows():
    with open(TABLE) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_table_is_generator_output():
    made = subprocess.run([sys.executable, str(ROOT / "tools" / "patterns.py")],
                          check=True, capture_output=True, text=True).stdout
    assert made == TABLE.read_text()


def test_words_match_counts_and_codes():
    table = rows()
    assert len(table) == 24
    for row in table:
        activation = int(row["activation"], 16)
        weight = int(row["weight"], 16)
        p = bin(activation & weight).count("1")
        m = bin(activation & ~weight & 0xFFFF).count("1")
        assert (p, m) == (int(row["p"]), int(row["m"]))
        assert int(row["sum"]) == p - m
        assert int(row["code"]) == max(-4, min(3, p - m))


def test_every_code_and_named_cases_present():
    table = rows()
    assert {int(row["code"]) for row in table} == set(range(-4, 4))
    names = {row["name"] for row in table}
    assert {"p9m6", "p6m9", "p6m10", "p10m6", "p2m6", "p0m0", "p8m8"} <= names


def test_every_code_at_its_lowest_density():
    table = rows()
    lowest = {}
    for row in table:
        code, active = int(row["code"]), int(row["active"])
        lowest[code] = min(active, lowest.get(code, 16))
    assert lowest == {-4: 4, -3: 3, -2: 2, -1: 1, 0: 0, 1: 1, 2: 2, 3: 3}


def test_active_cells_spread_along_the_column():
    for row in rows():
        activation = int(row["activation"], 16)
        active = int(row["active"])
        if 0 < active < 16:
            # never only the lowest cells
            assert activation != (1 << active) - 1, row["name"]
