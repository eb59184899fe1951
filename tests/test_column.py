"""Column bench evaluation cases"""

import numpy as np
import pytest

from nikread import column
from nikread.thresholds import RecordError

VDD = 1.2


def synthetic(patterns, codes, current_a=10e-6, kick_v=0.0):
    """A record whose latch outputs spell the given codes, with a constant supply current."""
    end = column.conversion_start_ns(len(patterns)) * 1e-9
    time = np.arange(0.0, end, 1e-9)
    waves = {name: np.zeros_like(time) for name in column.COLUMNS}
    for index, code in enumerate(codes):
        start = column.conversion_start_ns(index) * 1e-9
        window = (time >= start) & (time < start + column.CONVERSION_NS * 1e-9)
        for j in range(7):
            waves[f"q{j}"][window] = VDD if j < code + 4 else 0.0
        # the encoder's register follows one conversion later in time, at the end of S3
        loaded = (time >= start + 3 * column.CLOCK_NS * 1e-9) & (
            time < start + 7 * column.CLOCK_NS * 1e-9)
        for j in range(3):
            waves[f"d{j}"][loaded] = VDD if (code & 7) >> j & 1 else 0.0
        diff = 0.064 * int(patterns[index]["sum"])
        strobe = start + column.STB_DELAY_NS * 1e-9
        waves["lp"][window] = 0.6 + diff / 2
        waves["ln"][window] = 0.6 - diff / 2
        after = window & (time >= strobe)
        waves["lp"][after] += kick_v / 2
        waves["ln"][after] -= kick_v / 2
    waves["charge"] = current_a * time
    return time, waves


def write_wrdata(path, time, waves):
    columns = []
    for name in column.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_ideal_codes_give_no_error_and_known_power():
    patterns = column.load_patterns()
    time, waves = synthetic(patterns, [int(row["code"]) for row in patterns])
    results, figures = column.evaluate(time, waves, patterns, VDD)
    assert figures["code_errors"] == 0
    assert figures["max_code_error_lsb"] == 0
    assert figures["power_uw"] == pytest.approx(12.0, rel=1e-3)
    assert results[0]["lp"] == pytest.approx(0.6)


def test_one_wrong_code_counts_its_distance():
    patterns = column.load_patterns()
    codes = [int(row["code"]) for row in patterns]
    codes[5] -= 2
    time, waves = synthetic(patterns, codes)
    _, figures = column.evaluate(time, waves, patterns, VDD)
    assert figures["code_errors"] == 1
    assert figures["max_code_error_lsb"] == 2


def test_kick_sign_and_size():
    patterns = column.load_patterns()
    codes = [int(row["code"]) for row in patterns]
    time, waves = synthetic(patterns, codes, kick_v=-0.012)
    _, figures = column.evaluate(time, waves, patterns, VDD)
    assert figures["kick_mv"] == pytest.approx(-12.0, abs=0.5)


def test_encoder_bits_read_as_twos_complement():
    assert column.code_from_encoder([0.0, 0.0, VDD], VDD) == -4
    assert column.code_from_encoder([VDD, VDD, 0.0], VDD) == 3
    assert column.code_from_encoder([VDD, VDD, VDD], VDD) == -1
    assert column.code_from_encoder([VDD, 0.0, 0.0], VDD) == 1
    assert column.code_from_encoder([0.5, 0.0, 0.0], VDD) is None


def test_undecided_output_is_an_error():
    assert column.code_from_outputs([0.6] + [0.0] * 6, VDD) is None
    assert column.code_from_outputs([VDD] * 3 + [0.0] * 4, VDD) == -1
    assert column.code_from_outputs([VDD] * 7, VDD) == 3
    assert column.code_from_outputs([0.0] * 7, VDD) == -4


def test_record_round_trip_and_garbled_files(tmp_path):
    patterns = column.load_patterns()
    time, waves = synthetic(patterns, [0] * len(patterns))
    good = tmp_path / "column.txt"
    write_wrdata(good, time, waves)
    read_time, read = column.read_waves(good)
    assert np.allclose(read_time, time)
    assert np.allclose(read["q3"], waves["q3"])

    short = tmp_path / "short.txt"
    short.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(RecordError):
        column.read_waves(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 x\n")
    with pytest.raises(RecordError):
        column.read_waves(garbled)
    with pytest.raises(RecordError):
        column.read_waves(tmp_path / "missing.txt")


def test_record_too_short_fails():
    patterns = column.load_patterns()
    time, waves = synthetic(patterns, [0] * len(patterns))
    cut = time < column.conversion_start_ns(10) * 1e-9
    with pytest.raises(RecordError):
        column.evaluate(time[cut], {k: v[cut] for k, v in waves.items()}, patterns, VDD)


def test_stimulus_is_generator_output():
    import subprocess
    import sys
    made = subprocess.run([sys.executable, str(column.ROOT / "tools" / "column_stimulus.py")],
                          check=True, capture_output=True, text=True).stdout
    assert made == (column.ROOT / "benches" / "column_stimulus.inc").read_text()
