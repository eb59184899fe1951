"""Threshold model cases"""

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nikread import model
from nikread.thresholds import RecordError

VDD = 1.2
STEP = VDD / 37.5
A1 = 0.8
A2 = -2.0
VOS = [0.010, -0.004, 0.002, 0.006, -0.003, 0.001, -0.012]
SIGMA = {0: 0.007, 3: 0.004, 6: 0.008}

# five draws with a sample standard deviation of exactly one
UNIT_DRAWS = np.array([-2.0, -1.0, 0.0, 1.0, 2.0]) / math.sqrt(2.5)


def nominal_taps(vdd=VDD):
    taps = {f"T{j}": vdd / 2 + (j - 3.5) * vdd / 37.5 for j in range(8)}
    taps["VPRE"] = 0.375 * vdd
    return taps


def synthetic_blocks(vdd=VDD):
    """A block record whose thresholds follow the model with A1, A2 and VOS exactly."""
    taps = nominal_taps(vdd)
    dt = np.array([taps[f"T{j}"] - taps[f"T{7 - j}"] for j in range(7)])
    measured = {}
    for key in model.COMMON_MODES:
        x = float(key) - 0.6
        measured[key] = list((1 + A1 * x + A2 * x * x) * dt + np.array(VOS))
    draws = {str(j): list(VOS[j] + SIGMA[j] * UNIT_DRAWS) for j in SIGMA}
    return {
        "corner": "tt", "vdd": vdd, "temp": 27,
        "taps": taps,
        "thresholds": measured,
        "sigma_draws": draws,
        "noise_v": 0.0004,
        "kick_v": -0.005,
        "column": {"unit_v": 0.064 * vdd / 1.2, "cm_0_v": 0.45, "cm_16_v": 0.75},
    }


def write_blocks(folder, blocks):
    path = folder / "blocks.json"
    path.write_text(json.dumps(blocks))
    return path


@pytest.fixture
def params():
    return model.fit(synthetic_blocks())


# column law
def test_line_voltage_is_one_unit_a_sum():
    k_u = 0.064 / VDD
    assert model.line_voltage(1, k_u, VDD) == pytest.approx(0.064)
    assert model.line_voltage(-3, k_u, VDD) == pytest.approx(-0.192)
    assert model.line_voltage(2, k_u, 1.14) == pytest.approx(0.1216)


def test_common_mode_spans_vpre_to_full_column():
    k_cm = 0.30 / (16 * VDD)
    assert model.common_mode(0, 0.45, k_cm, VDD) == pytest.approx(0.45)
    assert model.common_mode(8, 0.45, k_cm, VDD) == pytest.approx(0.60)
    assert model.common_mode(16, 0.45, k_cm, VDD) == pytest.approx(0.75)


# thresholds
def test_gain_is_one_at_mid_and_bends_with_a2():
    assert model.gain(0.6, 1.0, 10.0) == pytest.approx(1.0)
    assert model.gain(0.7, 1.0, 10.0) == pytest.approx(1.2)
    assert model.gain(0.5, 1.0, 10.0) == pytest.approx(1.0)
    assert model.gain(0.5, 1.0, 0.0) == pytest.approx(0.9)


def test_tap_differences_take_rp_minus_rn():
    taps = nominal_taps()
    # move T7 alone so that T_j against T_(7-j) and a swapped pair give different answers
    taps["T7"] += 0.010
    dt = model.tap_differences(taps)
    assert dt[0] == pytest.approx(-7 * STEP - 0.010)
    assert dt[6] == pytest.approx(5 * STEP)
    assert dt[3] == pytest.approx(-STEP)
    assert dt[4] == pytest.approx(STEP)


def test_threshold_scales_the_tap_difference_and_adds_the_offset():
    assert model.threshold(0.6, -0.224, 0.010, A1, A2) == pytest.approx(-0.214)
    assert model.threshold(0.75, 0.160, -0.012, 1.0, 0.0) == pytest.approx(0.172)


def test_thresholds_at_mid_common_mode_are_taps_plus_offsets(params):
    values = model.thresholds(params, 0.6)
    expected = (np.arange(7) - 3.5) * 2 * STEP + np.array(VOS)
    assert values == pytest.approx(expected, abs=1e-12)


def test_offsets_subtract_the_tap_difference():
    dt = np.array([-0.224, 0.160])
    assert model.offsets([-0.214, 0.148], dt) == pytest.approx([0.010, -0.012])


# fit
def test_fit_gain_recovers_known_coefficients():
    blocks = synthetic_blocks()
    dt = model.tap_differences(blocks["taps"])
    measured = {float(key): values for key, values in blocks["thresholds"].items()}
    vos = model.offsets(measured[0.6], dt)
    a1, a2 = model.fit_gain(measured, dt, vos)
    assert a1 == pytest.approx(A1, abs=1e-9)
    assert a2 == pytest.approx(A2, abs=1e-9)


def test_fit_recovers_every_parameter(params):
    assert params["a1"] == pytest.approx(A1, abs=1e-9)
    assert params["a2"] == pytest.approx(A2, abs=1e-9)
    assert params["vos"] == pytest.approx(VOS, abs=1e-12)
    assert params["k_u"] == pytest.approx(0.064 / VDD)
    assert params["k_cm"] == pytest.approx(0.30 / (16 * VDD))
    assert params["vpre"] == pytest.approx(0.45)
    assert params["sigma_n"] == pytest.approx(0.0004)
    assert params["kick"] == pytest.approx(-0.005)
    assert params["vdd"] == pytest.approx(VDD)
    assert params["dt"] == pytest.approx(list((np.arange(7) - 3.5) * 2 * STEP))
    json.dumps(params)


def test_sigmas_interpolate_in_tap_difference(params):
    sigma = params["sigma"]
    s0, s3, s6 = SIGMA[0], SIGMA[3], SIGMA[6]
    # |dT_j| is 7, 5, 3, 1, 1, 3, 5 steps
    expected = [s0, s3 + (s0 - s3) * 4 / 6, s3 + (s0 - s3) * 2 / 6, s3,
                s3, s3 + (s6 - s3) * 2 / 4, s6]
    assert sigma == pytest.approx(expected, abs=1e-12)


def test_sigmas_use_the_sample_deviation():
    dt = (np.arange(7) - 3.5) * 2 * STEP
    draws = {0: [0.0, 0.002], 3: [0.0, 0.001], 6: [0.0, 0.004]}
    sigma = model.sigmas(draws, dt)
    assert sigma[0] == pytest.approx(0.002 / math.sqrt(2))
    assert sigma[6] == pytest.approx(0.004 / math.sqrt(2))


def test_max_error_is_zero_on_the_model_itself(params):
    error, rows = model.max_error_mv(params, synthetic_blocks())
    assert error == pytest.approx(0.0, abs=1e-9)
    assert len(rows) == 14
    assert {row["vcm"] for row in rows} == {0.525, 0.675}


def test_max_error_finds_the_one_point_off(params):
    blocks = synthetic_blocks()
    blocks["thresholds"]["0.675"][2] += 0.007
    blocks["thresholds"]["0.525"][5] -= 0.003
    error, rows = model.max_error_mv(params, blocks)
    assert error == pytest.approx(7.0, abs=1e-6)
    worst = max(rows, key=lambda row: row["error_mv"])
    assert (worst["vcm"], worst["latch"]) == (0.675, 2)
    assert worst["transistor_mv"] - worst["model_mv"] == pytest.approx(7.0, abs=1e-6)


def test_fitted_points_do_not_enter_the_comparison(params):
    blocks = synthetic_blocks()
    blocks["thresholds"]["0.75"][0] += 0.050
    error, _ = model.max_error_mv(params, blocks)
    assert error == pytest.approx(0.0, abs=1e-9)


# bubble correction and code
@pytest.mark.parametrize("ones", range(8))
def test_thermometer_codes_pass_unchanged(ones):
    q = [1] * ones + [0] * (7 - ones)
    assert model.bubble_correct(q) == q


@pytest.mark.parametrize("q, corrected", [
    ([1, 1, 0, 1, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0]),
    ([1, 0, 1, 1, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0]),
    ([1, 1, 1, 1, 0, 1, 0], [1, 1, 1, 1, 1, 0, 0]),
    ([1, 1, 1, 0, 1, 1, 1], [1, 1, 1, 1, 1, 1, 1]),
])
def test_one_bubble_is_removed(q, corrected):
    assert model.bubble_correct(q) == corrected


@pytest.mark.parametrize("q, corrected", [
    # a one is assumed below Q0
    ([0, 1, 1, 0, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0]),
    ([0, 1, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0, 0]),
    # a zero is assumed above Q6
    ([1, 1, 1, 1, 1, 0, 1], [1, 1, 1, 1, 1, 1, 0]),
    ([0, 0, 0, 0, 0, 0, 1], [0, 0, 0, 0, 0, 0, 0]),
])
def test_ends_take_the_assumed_neighbours(q, corrected):
    assert model.bubble_correct(q) == corrected


ENCODER = Path(__file__).resolve().parents[1] / "logic" / "encoder.sv"
ENCODER_PROBE = """`timescale 1ns / 1ps
module probe;
  logic clk = 0, rst_n = 1, cap = 0;
  logic [6:0] q;
  logic [2:0] d;
  encoder dut (.clk(clk), .rst_n(rst_n), .cap(cap), .q(q), .d(d));
  initial begin
    for (int k = 0; k < 128; k++) begin
      q = k[6:0];
      #1 $display("word %0d %b", k, dut.corrected);
    end
    $finish;
  end
endmodule
"""


def test_bubble_correction_matches_the_encoder_on_every_word(tmp_path):
    # run the encoder's own RTL in Icarus over all 128 output words
    (tmp_path / "probe.sv").write_text(ENCODER_PROBE)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "probe.vvp"),
                    str(tmp_path / "probe.sv"), str(ENCODER)], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp")], check=True,
                         capture_output=True, text=True).stdout
    words = [line.split()[1:] for line in out.splitlines() if line.startswith("word ")]
    assert len(words) == 128
    for number, bits in words:
        q = [int(number) >> j & 1 for j in range(7)]
        assert model.bubble_correct(q) == [int(bit) for bit in reversed(bits)], number


def test_bubble_correction_refuses_a_short_word():
    with pytest.raises(ValueError):
        model.bubble_correct([1, 1, 0])


def ideal_thresholds():
    return (np.arange(7) - 3.5) * 2 * STEP


@pytest.mark.parametrize("s", range(-4, 4))
def test_ideal_latches_give_the_sum(s):
    assert model.code(s * 2 * STEP, ideal_thresholds(), 0.0) == s


@pytest.mark.parametrize("s, expected", [(4, 3), (16, 3), (-5, -4), (-16, -4)])
def test_code_clips_at_both_ends(s, expected):
    assert model.code(s * 2 * STEP, ideal_thresholds(), 0.0) == expected


def test_kick_adds_to_the_line_voltage():
    # one unit of sum against the ideal thresholds, moved by a 40 mV kick either way
    assert model.code(0.064, ideal_thresholds(), 0.040) == 2
    assert model.code(0.064, ideal_thresholds(), -0.040) == 0


def test_code_corrects_a_bubble_from_one_latch():
    vth = ideal_thresholds()
    vth[2] += 0.200
    assert model.comparisons(0.064, vth, 0.0) == [1, 1, 0, 1, 1, 0, 0]
    assert model.code(0.064, vth, 0.0) == 1


# block record
def test_reader_returns_the_checked_record(tmp_path):
    blocks = synthetic_blocks()
    assert model.read_blocks(write_blocks(tmp_path, blocks)) == blocks


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="blocks.json"):
        model.read_blocks(tmp_path / "blocks.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(RecordError, match="not JSON"):
        model.read_blocks(path)


@pytest.mark.parametrize("section, key", [
    (None, "kick_v"), (None, "noise_v"), ("column", "cm_16_v"), ("taps", "T7"),
    ("taps", "VPRE"), ("thresholds", "0.525"), ("sigma_draws", "6"),
])
def test_missing_field_fails_naming_it(tmp_path, section, key):
    blocks = synthetic_blocks()
    del (blocks if section is None else blocks[section])[key]
    name = key if section is None else f"{section}.{key}"
    with pytest.raises(RecordError, match=f"field {name} is missing"):
        model.read_blocks(write_blocks(tmp_path, blocks))


def test_nan_fails_naming_the_value(tmp_path):
    blocks = synthetic_blocks()
    blocks["thresholds"]["0.6"][3] = float("nan")
    with pytest.raises(RecordError, match=r"thresholds\.0\.6\[3\] is not finite"):
        model.read_blocks(write_blocks(tmp_path, blocks))


def test_text_in_place_of_a_number_fails(tmp_path):
    blocks = synthetic_blocks()
    blocks["column"]["unit_v"] = "0.064"
    with pytest.raises(RecordError, match="column.unit_v is not a number"):
        model.read_blocks(write_blocks(tmp_path, blocks))


def test_swapped_taps_fail(tmp_path):
    blocks = synthetic_blocks()
    taps = blocks["taps"]
    taps["T2"], taps["T5"] = taps["T5"], taps["T2"]
    with pytest.raises(RecordError, match="taps T0 to T7 do not rise"):
        model.read_blocks(write_blocks(tmp_path, blocks))


def test_short_threshold_list_fails(tmp_path):
    blocks = synthetic_blocks()
    blocks["thresholds"]["0.45"].pop()
    with pytest.raises(RecordError, match=r"thresholds\.0\.45 holds 6 values, expected 7"):
        model.read_blocks(write_blocks(tmp_path, blocks))


def test_too_few_draws_fail(tmp_path):
    blocks = synthetic_blocks()
    blocks["sigma_draws"]["3"] = blocks["sigma_draws"]["3"][:4]
    with pytest.raises(RecordError, match=r"sigma_draws\.3 holds 4 values, expected at least 5"):
        model.read_blocks(write_blocks(tmp_path, blocks))


def test_fit_file_round_trip_and_missing_parameter(tmp_path, params):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(params))
    assert model.read_params(path) == params
    del params["sigma_n"]
    path.write_text(json.dumps(params))
    with pytest.raises(RecordError, match="field sigma_n is missing"):
        model.read_params(path)


# error budget
def budget_params(vdd=VDD, unit_error=0.05):
    """Parameters with sources worked out by hand at the outer tap."""
    step = vdd / 37.5
    return {
        "k_u": 2 * step * (1 + unit_error) / vdd, "k_cm": 0.30 / (16 * vdd), "vpre": 0.45,
        "a1": A1, "a2": A2, "vos": VOS,
        "sigma": [0.007, 0.006, 0.005, 0.004, 0.004, 0.006, 0.008],
        "sigma_n": 0.0004, "kick": -0.005, "vdd": vdd,
        "dt": list((np.arange(7) - 3.5) * 2 * step),
    }


def test_budget_sources_at_the_outer_tap():
    entry = model.budget(budget_params(), "tt")
    sources = entry["sources"]
    # latch 6's offset is the larger in magnitude, and negative
    assert sources["systematic offset"] == pytest.approx(12.0)
    # g(0.45) = 0.835 on latch 0's 224 mV
    assert sources["common-mode shift"] == pytest.approx(0.165 * 224, abs=1e-6)
    assert sources["column gain"] == pytest.approx(0.05 * 224)
    assert sources["kick"] == pytest.approx(5.0)
    assert sources["noise (3 sigma)"] == pytest.approx(1.2)
    assert sources["mismatch (3.6 sigma)"] == pytest.approx(28.8)
    assert entry["random_mv"] == pytest.approx(math.hypot(1.2, 28.8))
    assert entry["total_mv"] == pytest.approx(12 + 36.96 + 11.2 + 5 + math.hypot(1.2, 28.8))
    assert not entry["exact"]
    assert entry["within_lsb"]
    assert entry["largest"] is None


@pytest.mark.parametrize("a1, a2, shift", [
    (0.0, 10.0, 0.225), (1.0, 10.0, 0.375), (-1.0, 10.0, 0.375), (-2.0, 0.0, 0.3),
])
def test_budget_common_mode_shift_takes_the_larger_end(a1, a2, shift):
    params = budget_params()
    params["a1"], params["a2"] = a1, a2
    entry = model.budget(params, "tt")
    assert entry["sources"]["common-mode shift"] == pytest.approx(shift * 224, abs=1e-6)


def test_budget_column_gain_scales_with_supply():
    entry = model.budget(budget_params(vdd=1.14, unit_error=-0.10), "ss_cold")
    assert entry["sources"]["column gain"] == pytest.approx(0.10 * 224 * 1.14 / 1.2)


def test_budget_names_the_largest_source_over_one_lsb():
    params = budget_params()
    params["kick"] = 0.060
    entry = model.budget(params, "ff_hot")
    assert entry["total_mv"] > 96
    assert entry["largest"] == "kick"


def test_budget_within_the_exact_limit():
    params = budget_params(unit_error=0.0)
    params.update(a1=0.0, a2=0.0, vos=[0.0] * 7, kick=0.0, sigma_n=0.0)
    params["sigma"] = [0.005] * 7
    entry = model.budget(params, "tt")
    assert entry["total_mv"] == pytest.approx(18.0)
    assert entry["exact"]


def test_budget_printer_from_fit_files(tmp_path, capsys):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(budget_params()))
    assert model.main(["tt", str(path)]) == 0
    out = capsys.readouterr().out
    assert "tt: total 94.0 mV, below 96 mV (within 1 LSB)" in out


def test_budget_printer_fails_on_a_missing_fit(tmp_path, capsys):
    assert model.main(["tt", str(tmp_path / "fit.json")]) == 1
    assert "total" not in capsys.readouterr().out
