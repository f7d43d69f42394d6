import math
from pathlib import Path

import pytest

from runhush import records

CASES = Path(__file__).resolve().parent / "cases"
TYPED_RUN = CASES / "model_run_tt.log"


def typed_text():
    return TYPED_RUN.read_text()


def without(name):
    return "\n".join(line for line in typed_text().splitlines() if not line.startswith(name + " "))


# parameter source

def test_typed_run_gives_every_parameter_in_si_units():
    parameters = records.model_parameters(records.parse_run(typed_text()))
    assert parameters["GAIN"] == pytest.approx(0.998909, rel=1e-12)
    assert parameters["OFFSET"] == pytest.approx(347.5e-6, rel=1e-12)
    assert parameters["TRIM_STEP"] == pytest.approx(408.4e-6, rel=1e-12)
    assert parameters["RESET_STEP"] == pytest.approx(0.4545e-3, rel=1e-12)
    assert parameters["FOLLOWER_STEP"] == pytest.approx(408.85e-6, rel=1e-12)
    assert parameters["NOISE_DENSITY"] == pytest.approx(30.25e-9, rel=1e-12)
    assert parameters["KTC_RMS"] == pytest.approx(45.52e-6, rel=1e-12)
    assert parameters["VOUT_MIN"] == 0.2
    assert parameters["VOUT_MAX"] == 1.4
    assert parameters["SAMPLE_RATE"] == 1e6


def test_log_lines_and_results_around_the_parameters():
    text = "model bench at tt\n" + typed_text() + "vout_model_v = 1.2203\nerror_pct_fs = 0.12\nnote: done\n"
    values = records.parse_run(text)
    assert values["gain"] == 0.998909
    assert values["error_pct_fs"] == 0.12


def test_read_run_keeps_the_notes():
    values, notes = records.read_run(TYPED_RUN)
    assert values["ktc_uv"] == 45.52
    assert notes[0].startswith("test input written here")


@pytest.mark.parametrize("name", list(records.PARAMETERS))
def test_missing_parameter_fails(name):
    with pytest.raises(records.RecordError, match=f"gives no {name}"):
        records.parse_run(without(name))


@pytest.mark.parametrize("line", ["gain = 0.99o", "gain = ", "gain = 0.99 V", "gain = nan", "gain = inf"])
def test_garbled_value_fails(line):
    with pytest.raises(records.RecordError, match="gain"):
        records.parse_run(without("gain") + "\n" + line + "\n")


def test_twice_given_parameter_fails():
    with pytest.raises(records.RecordError, match="given twice"):
        records.parse_run(typed_text() + "gain = 0.998\n")


def test_empty_run_fails():
    with pytest.raises(records.RecordError, match="gives no gain"):
        records.parse_run("")


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="is missing"):
        records.read_run(tmp_path / "command.log")


@pytest.mark.parametrize("replace, message", [
    (("gain = 0.998909", "gain = -0.998909"), "must be positive"),
    (("vout_min_v = 0.2", "vout_min_v = 1.5"), "is not below"),
    (("ktc_uv = 45.52", "ktc_uv = -45.52"), "negative"),
])
def test_impossible_parameter_fails(replace, message):
    with pytest.raises(records.RecordError, match=message):
        records.parse_run(typed_text().replace(*replace))


def test_main_without_a_run_fails_plainly(tmp_path, capsys):
    status = records.main(["--run", str(tmp_path / "none.log"), "--out", str(tmp_path / "records"),
                           "--work", str(tmp_path / "work")])
    assert status == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "records").exists()


# linearity fit

def test_fit_of_a_straight_line():
    xs = [-0.4 + 0.05 * index for index in range(17)]
    slope, intercept, deviations = records.fit_line(xs, [0.9989 * x + 347.5e-6 for x in xs])
    assert slope == pytest.approx(0.9989, abs=1e-12)
    assert intercept == pytest.approx(347.5e-6, abs=1e-15)
    assert max(abs(d) for d in deviations) < 1e-15


def test_fit_of_a_line_with_one_point_raised():
    # a bump of 1 at x = 2 on y = 3x - 1 tilts the fit to 3.2x - 0.8
    xs = [-2.0, -1.0, 0.0, 1.0, 2.0]
    ys = [3 * x - 1 + (1.0 if x == 2 else 0.0) for x in xs]
    slope, intercept, deviations = records.fit_line(xs, ys)
    assert slope == pytest.approx(3.2, abs=1e-12)
    assert intercept == pytest.approx(-0.8, abs=1e-12)
    assert deviations == pytest.approx([0.2, 0.0, -0.2, -0.4, 0.4], abs=1e-12)


def test_fit_takes_points_in_any_order():
    xs = [2.0, -1.0, 0.0, 1.0, -2.0]
    ys = [6.0, -4.0, -1.0, 2.0, -7.0]
    slope, intercept, deviations = records.fit_line(xs, ys)
    assert (slope, intercept) == pytest.approx((3.2, -0.8), abs=1e-12)
    assert deviations == pytest.approx([0.4, 0.0, -0.2, -0.4, 0.2], abs=1e-12)


@pytest.mark.parametrize("xs, ys", [([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([1.0, 1.0], [1.0, 2.0]),
                                    ([1.0, 2.0], [1.0, math.nan]), ([], [])])
def test_fit_refuses_bad_points(xs, ys):
    with pytest.raises(records.RecordError):
        records.fit_line(xs, ys)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3),
                                              ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_largest_keeps_the_sign_in_either_order(values, expected):
    assert records.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(records.RecordError):
        records.largest([])


# output range and noise

def test_range_end_upwards_and_downwards():
    assert records.range_end([0.6, 0.9, 1.2, 1.4, 1.4], 0.2, 1.4) == (2, 1.4)
    assert records.range_end([0.6, 0.4, 0.2, 0.2], 0.2, 1.4) == (1, 0.2)


def test_range_end_without_a_limit_fails():
    with pytest.raises(records.RecordError, match="reaches no limit"):
        records.range_end([0.6, 0.7, 0.8], 0.2, 1.4)


def test_step_noise_is_the_change_of_the_difference():
    noise, steps = records.step_noise([0.6, 1.6, -0.4, 1.6], [0.6, 0.6, 0.6, 0.6])
    assert noise == pytest.approx([0.0, 1.0, -1.0, 1.0])
    assert steps == pytest.approx([1.0, -2.0, 2.0])
    assert records.rms(steps) == pytest.approx(math.sqrt(3))


def test_step_noise_of_unequal_traces_fails():
    with pytest.raises(records.RecordError):
        records.step_noise([0.6, 0.7], [0.6])


def test_noise_terms_and_shares():
    parameters = records.model_parameters(records.parse_run(typed_text()))
    ktc, ota = records.noise_terms(parameters)
    assert math.sqrt(ktc) == pytest.approx(0.998909 * 45.52e-6, rel=1e-9)
    assert math.sqrt(ota) == pytest.approx(0.998909 * 30.25e-9 * math.sqrt(0.5e6), rel=1e-9)
    assert math.sqrt(ktc + ota) == pytest.approx(50.240e-6, rel=1e-4)


@pytest.mark.parametrize("offset_steps, step_sign, code", [(0.3, 1, 16), (0.7, 1, 15), (-0.7, 1, 17),
                                                           (0.7, -1, 17), (20.0, 1, 0), (-20.0, 1, 31)])
def test_code_nearest_zero(offset_steps, step_sign, code):
    step = step_sign * 408.4e-6
    assert records.nearest_zero_code({"OFFSET": offset_steps * 408.4e-6, "TRIM_STEP": step}) == code


def test_typed_run_trims_to_code_15():
    parameters = records.model_parameters(records.parse_run(typed_text()))
    assert records.nearest_zero_code(parameters) == 15


# model output

def test_trace_known_answer():
    text = "cycle 0 6.0e-01\ncycle 1 6.1e-01\ncycle 2 6.2e-01\nvout = 6.2e-01\n"
    assert records.parse_trace(text, 2) == [0.6, 0.61, 0.62]


@pytest.mark.parametrize("text, message", [
    ("cycle 0 6.0e-01\ncycle 2 6.2e-01\nvout = 6.2e-01\n", "no VOUT for cycle 1"),
    ("cycle 0 6.0e-01\ncycle 1 6.1e-01\ncycle 2 6.2e-01\n", "no final"),
    ("cycle 0 6.0e-01\ncycle 1 nan\ncycle 2 6.2e-01\nvout = 6.2e-01\n", "nan for cycle 1"),
    ("cycle 0 6.0e-01\ncycle 1 6.1e-0x\ncycle 2 6.2e-01\nvout = 6.2e-01\n", "printed '6.1e-0x'"),
    ("cycle 0 6.0e-01\ncycle 1 6.1e-01\ncycle 2 6.2e-01\nvout = 6.3e-01\n", "differs"),
    ("cycle 0 6.0e-01\ncycle 1 6.1e-01\ncycle 1 6.1e-01\ncycle 2 6.2e-01\nvout = 6.2e-01\n", "twice"),
    ("cycle 0 6.0e-01\ncycle 1 6.1e-01\ncycle 2 6.2e-01\ncycle 3 6.3e-01\nvout = 6.2e-01\n", "beyond"),
    ("cycle 0 6.0e-01\nwarning: something\ncycle 1 6.1e-01\ncycle 2 6.2e-01\nvout = 6.2e-01\n", "not expected"),
])
def test_garbled_trace_fails(text, message):
    with pytest.raises(records.RecordError, match=message):
        records.parse_trace(text, 2)


def test_reset_level_moves_with_the_code_by_the_follower_step():
    parameters = records.model_parameters(records.parse_run(typed_text()))
    assert records.reset_level(parameters, 16) == pytest.approx(0.6 + 0.4545e-3, abs=1e-12)
    assert records.reset_level(parameters, 0) == pytest.approx(0.6 + 0.4545e-3 - 16 * 408.85e-6, abs=1e-12)
    assert records.reset_level(parameters, 31) == pytest.approx(0.6 + 0.4545e-3 + 15 * 408.85e-6, abs=1e-12)


@pytest.mark.parametrize("code, vin_diff", [(0, 9.375e-3), (31, -9.375e-3)])
def test_model_run_starts_at_the_reset_level_of_its_code(tmp_path, code, vin_diff):
    parameters = records.model_parameters(records.parse_run(typed_text()))
    trace = records.run_model(parameters, tmp_path, f"code{code}", VIN_DIFF=vin_diff, CODE=code, CYCLES=2)
    start = records.reset_level(parameters, code)
    first = records.next_vout(parameters, start, vin_diff, code)
    assert trace == pytest.approx([start, first, records.next_vout(parameters, first, vin_diff, code)], abs=1e-9)


def test_model_run_known_answer(tmp_path):
    # from reset: VREF + RESET_STEP + 2 FOLLOWER_STEP, then two steps of GAIN (VIN - VREF) + e(18) less the leak
    parameters = records.model_parameters(records.parse_run(typed_text()))
    trace = records.run_model(parameters, tmp_path, "known", VIN_DIFF=-3.5e-4, CODE=18, CYCLES=2)
    start = 0.6 + 0.4545e-3 + 2 * 408.85e-6
    step = 0.998909 * -3.5e-4 + 347.5e-6 + 2 * 408.4e-6
    gain_at = lambda vout: 8000 * 0.25 ** ((vout - 0.6) / 0.8)
    first = start + step - 0.998909 / gain_at(start) * (start - 0.6)
    second = first + step - 0.998909 / gain_at(first) * (first - 0.6)
    assert trace == pytest.approx([start, first, second], abs=1e-9)
    assert second < start + 2 * step - 2e-7


@pytest.mark.parametrize("vout, gain", [(1.4, 2000), (0.6, 8000), (0.2, 3000), (1.0, 4000),
                                        (0.4, math.sqrt(8000 * 3000)), (1.5, 2000), (0.1, 3000)])
def test_ota_gain_between_the_three_points(vout, gain):
    parameters = records.model_parameters(records.parse_run(typed_text()))
    assert records.ota_gain(parameters, vout) == pytest.approx(gain, rel=1e-12)


def test_leak_pulls_toward_vref_from_either_side():
    parameters = records.model_parameters(records.parse_run(typed_text()))
    assert records.leak(parameters, 1.4) == pytest.approx(0.998909 * 0.8 / 2000, rel=1e-12)
    assert records.leak(parameters, 0.2) == pytest.approx(-0.998909 * 0.4 / 3000, rel=1e-12)
    assert records.leak(parameters, 0.6) == 0


def test_accumulated_noise_shrinks_with_the_leak():
    parameters = records.model_parameters(records.parse_run(typed_text()))
    assert records.accumulated_rms(parameters, 1.0, 1) == 1.0
    keep = 1 - 0.998909 / 8000
    assert records.accumulated_rms(parameters, 2.0, 2) == pytest.approx(2 * math.sqrt(1 + keep ** 2), rel=1e-12)
    assert records.accumulated_rms(parameters, 1.0, 4096) < 0.9 * math.sqrt(4096)


def test_model_run_outside_the_codes_fails(tmp_path):
    parameters = records.model_parameters(records.parse_run(typed_text()))
    with pytest.raises(records.RecordError, match="vvp failed"):
        records.run_model(parameters, tmp_path, "bad", CODE=32, CYCLES=1)


# chopped mode

CHOPPED = {"GAIN_CHOP": 0.9982, "OFFSET_CHOP": 118.5e-6, "TRIM_STEP_CHOP": 102.3e-6, "RESET_STEP_CHOP": 1.372e-3,
           "FOLLOWER_STEP_CHOP": 101.1e-6, "STATE_OFFSET_CHOP": 0.845e-3}


def chopped_parameters():
    return {**records.model_parameters(records.parse_run(typed_text())), **CHOPPED}


def test_chopped_terms_take_the_unchopped_names():
    selected = records.chopped(chopped_parameters())
    assert selected["GAIN"] == 0.9982
    assert selected["OFFSET"] == 118.5e-6
    assert selected["RESET_STEP"] == 1.372e-3
    assert selected["OTA_GAIN_REF"] == 8000
    assert records.reset_level(selected, 0) == pytest.approx(0.6 + 1.372e-3 - 16 * 101.1e-6, abs=1e-12)


def test_chopped_steps_alternate_as_the_read_rule_has_them():
    # unit gain, no offset step and an ideal OTA: phase 1 reads -V, 0, -V, 0 and a held phase 2 +V, -2V
    ideal = {"OTA_GAIN_LOW": 1e12, "OTA_GAIN_REF": 1e12, "OTA_GAIN_HIGH": 1e12}
    parameters = {**chopped_parameters(), **ideal, "GAIN_CHOP": 1.0, "OFFSET_CHOP": 0.0, "RESET_STEP_CHOP": 0.0}
    level, state, held, read = 0.6, 1, [], []
    for _ in range(4):
        phase2, level = records.next_vout_chopped(parameters, level, 0.0, 16, state)
        held.append(phase2 - 0.6)
        read.append(level - 0.6)
        state = -state
    vos = 0.845e-3
    assert held == pytest.approx([vos, -2 * vos, vos, -2 * vos], abs=1e-12)
    assert read == pytest.approx([-vos, 0, -vos, 0], abs=1e-12)
    assert [level - 0.6 for level in records.chopped_trace(parameters, 0.0, 16, 4)[1:]] == pytest.approx(read, abs=1e-12)


@pytest.mark.parametrize("code, vin_diff", [(16, 18.75e-3), (0, -9.375e-3)])
def test_chopped_model_run_follows_the_equations(tmp_path, code, vin_diff):
    parameters = {**chopped_parameters(), "CHOP": 1}
    trace = records.run_model(parameters, tmp_path, f"chop{code}", VIN_DIFF=vin_diff, CODE=code, CYCLES=6)
    assert trace == pytest.approx(records.chopped_trace(parameters, vin_diff, code, 6), abs=1e-9)
    assert trace[0] == pytest.approx(records.reset_level(records.chopped(parameters), code), abs=1e-12)


def test_chopped_terms_change_nothing_with_chop_low(tmp_path):
    parameters = records.model_parameters(records.parse_run(typed_text()))
    plain = records.run_model(parameters, tmp_path, "plain", VIN_DIFF=9.375e-3, CODE=20, CYCLES=8)
    both = records.run_model({**parameters, **CHOPPED, "CHOP": 0}, tmp_path, "both", VIN_DIFF=9.375e-3, CODE=20,
                             CYCLES=8)
    assert both == plain


def test_model_run_with_chop_neither_0_nor_1_fails(tmp_path):
    with pytest.raises(records.RecordError, match="vvp failed"):
        records.run_model({**chopped_parameters(), "CHOP": 2}, tmp_path, "bad", CYCLES=2)


# recorded comparisons

COMPARISON_LOG = """gain = 0.99978
offset_step_uv = 339.3
trim_step_uv = 412.6
follower_step_uv = 408.0
ota_gain_low = 3452
ota_gain_ref = 7311
ota_gain_high = 6847
cycles = {cycles}
vin_diff_mv = 1.65
code = 16
vout_transistors_v = 1.2
vout_model_v = {model}
error_pct_fs = {error}
"""


def comparison_folder(tmp_path, errors):
    for name, error in zip(records.COMPARISON_RUNS, errors):
        folder = tmp_path / "spec" / name / "tt"
        folder.mkdir(parents=True)
        model = 1.2 + error * 1.2 / 100
        (folder / "command.log").write_text(COMPARISON_LOG.format(cycles=300, model=model, error=error))
    return tmp_path


def test_comparison_lists_every_run(tmp_path):
    lines, failures = records.comparison(comparison_folder(tmp_path, [0.2, 0.5, 0.9]))
    assert failures == []
    rows = [line for line in lines if line.startswith("| model_")]
    assert len(rows) == 6
    assert "| 0.900 |" in rows[2]


def test_comparison_fails_over_the_limit_and_on_a_missing_run(tmp_path):
    _, failures = records.comparison(comparison_folder(tmp_path, [0.2, 1.5]))
    assert any("model_code0 misses by 1.500" in failure for failure in failures)
    assert any("model_code31" in failure and "left no" in failure for failure in failures)


def test_comparison_refuses_a_garbled_figure(tmp_path):
    folder = comparison_folder(tmp_path, [0.2, 0.5, 0.9])
    log = folder / "spec" / "model_long" / "tt" / "command.log"
    log.write_text(log.read_text().replace("error_pct_fs = 0.2", "error_pct_fs = 0.2x"))
    with pytest.raises(records.RecordError, match="error_pct_fs"):
        records.comparison(folder)
    log.write_text(log.read_text().replace("error_pct_fs = 0.2x\n", ""))
    _, failures = records.comparison(folder)
    assert any("gives no error_pct_fs" in failure for failure in failures)
