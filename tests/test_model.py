import math

import pytest

from runhush import model, records


def integrate_run(gain, offset, reset_step):
    vp0 = model.VREF + reset_step
    up, down = model.INTEGRATE_STEPS
    vp12 = vp0 + model.INTEGRATE_CYCLES * (gain * up + offset)
    vn12 = vp0 + model.INTEGRATE_CYCLES * (gain * down + offset)
    return vp0, vp12, vp0, vn12


def test_integrator_terms_known_answer():
    gain, offset, reset_step = model.integrator_terms(*integrate_run(1.02, 3.5e-4, 4.5e-4))
    assert gain == pytest.approx(1.02, rel=1e-9)
    assert offset == pytest.approx(3.5e-4, rel=1e-9)
    assert reset_step == pytest.approx(4.5e-4, rel=1e-9)


def test_integrator_terms_keep_the_sign_of_the_offset():
    _, offset, _ = model.integrator_terms(*integrate_run(0.999, -2.0e-4, 0.0))
    assert offset == pytest.approx(-2.0e-4, rel=1e-9)


def test_integrator_terms_match_the_integrate_bench():
    # the integrate bench's figures at tt in an earlier sign-off run: gain error 0.1091 %, offset -347.9 uV
    gain, offset, _ = model.integrator_terms(0.6004545, 1.203970, 0.6004546, 0.3049521)
    assert abs(gain - 1) * 100 == pytest.approx(0.10911, abs=1e-4)
    assert -offset / gain * 1e6 == pytest.approx(-347.89, abs=0.05)


def test_follower_step_from_span_without_the_gain():
    assert model.follower_step(6.3345e-3) == pytest.approx(2 * 6.3345e-3 / 31)
    assert model.follower_step(-6.3345e-3) < 0


def test_trim_step_from_two_codes_in_either_order():
    assert model.trim_step((0, -6.81e-3), (31, 6.39e-3)) == pytest.approx(13.2e-3 / 31)
    assert model.trim_step((31, 6.39e-3), (0, -6.81e-3)) == pytest.approx(13.2e-3 / 31)
    assert model.trim_step((0, 6.81e-3), (31, -6.39e-3)) == pytest.approx(-13.2e-3 / 31)


GAINS = {"OTA_GAIN_LOW": 2000.0, "OTA_GAIN_REF": 6000.0, "OTA_GAIN_HIGH": 1500.0}


def model_path(gain, offset, start, step, cycles, gains):
    parameters = {**gains, "GAIN": gain, "OFFSET": offset, "TRIM_STEP": 0.0, "VOUT_MIN": 0.2, "VOUT_MAX": 1.4}
    level = start
    for _ in range(cycles):
        level = level + gain * step + offset - gain / records.ota_gain(parameters, level) * (level - 0.6)
    return level


def test_ota_gains_from_decibels():
    gains = model.ota_gains({"gain_low_db": 60.0, "gain_db": 80.0, "gain_high_db": 66.0})
    assert gains["OTA_GAIN_LOW"] == pytest.approx(1000.0)
    assert gains["OTA_GAIN_REF"] == pytest.approx(10000.0)
    assert gains["OTA_GAIN_HIGH"] == pytest.approx(1995.26, rel=1e-5)


def test_integrator_terms_with_the_leak_known_answer():
    start = 0.6 + 4.5e-4
    vp12 = model_path(0.9985, 3.5e-4, start, 0.05, 12, GAINS)
    vn12 = model_path(0.9985, 3.5e-4, start, -0.025, 12, GAINS)
    gain, offset, _ = model.integrator_terms(start, vp12, start, vn12, GAINS)
    assert gain == pytest.approx(0.9985, rel=1e-9)
    assert offset == pytest.approx(3.5e-4, rel=1e-6)

    # the same runs read without the leak give a gain low by about the leak's share
    ideal_gain, _, _ = model.integrator_terms(start, vp12, start, vn12)
    assert ideal_gain < gain - 1e-5


def test_code_offset_adds_back_the_leak():
    start = 0.6 + 4.5e-4
    end = model_path(1.0, -6.8e-3, start, 0.0, 4, GAINS)
    drift = (end - start) / 4
    assert drift > -6.8e-3
    assert model.code_offset(drift, 4, start, 1.0, GAINS) == pytest.approx(-6.8e-3, rel=1e-7)


def test_error_is_a_share_of_full_scale_either_way():
    assert model.error_pct_fs(1.212, 1.200) == pytest.approx(1.0)
    assert model.error_pct_fs(1.200, 1.212) == pytest.approx(1.0)


def test_figures_take_meas_and_print_lines():
    text = "vp0                 =  6.004545e-01\nspan_mv = 6.3345\nvp0 = 6.1e-01\n"
    values = model.figures(text, ["vp0", "span_mv"], "a run")
    assert values == {"vp0": pytest.approx(0.61), "span_mv": pytest.approx(6.3345)}


def test_figures_missing_name_fails():
    with pytest.raises(model.ModelError, match="prints no vn12"):
        model.figures("vp0 = 0.6\n", ["vp0", "vn12"], "the integrate run")


@pytest.mark.parametrize("value", ["failed", "nan", "inf"])
def test_figures_garbled_or_non_finite_fails(value):
    with pytest.raises(model.ModelError):
        model.figures(f"vout = {value}\n", ["vout"], "the macro run")


def test_bench_deck_takes_the_run_header(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.include ../netlist/runhush.spice\n.param vdd=1.8\nvdd vdd 0 {vdd}\n.end\n")
    text = model.bench_deck(deck, ".param vdd=1.62", "* cells")
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert ".param vdd=1.62" in lines and "* cells" in lines
    assert not any(line.startswith(".include") for line in lines)
    assert ".param vdd=1.8" not in lines
    assert ".subckt runhush VIN VREF VOUT CLK RST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS" in text


def test_macro_deck_ends_after_64_cycles():
    text = model.macro_deck("* header", "* cells", 1.62)
    assert "meas tran vout find v(out) at=6.699e-05" in text
    assert f"vin ins 0 {0.6 + 9.375e-3}" in text
    assert "vt4 t4s 0 1.62" in text and "vt3 t3s 0 0" in text and "vt0 t0s 0 0" in text


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in model.BENCH_ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert model.main(["--bench"]) == 1
    assert "only under the sign-off" in capsys.readouterr().err


def test_model_run_known_answer(tmp_path):
    # 64 cycles of 9.375 mV from VREF + 0.5 mV with no offset and an ideal OTA end 0.6 V higher
    ideal = {"OTA_GAIN_LOW": 1e12, "OTA_GAIN_REF": 1e12, "OTA_GAIN_HIGH": 1e12}
    parameters = model.model_parameters(1.0, 0.0, 4e-4, 5e-4, 3.9e-4, ideal)
    vout = model.run_model(parameters, tmp_path, 64, 9.375e-3, 16)
    assert vout == pytest.approx(model.VREF + 5e-4 + 0.6, abs=1e-6)

    parameters = model.model_parameters(0.999, 3.5e-4, 4e-4, 5e-4, 3.9e-4, ideal)
    vout = model.run_model(parameters, tmp_path, 64, 9.375e-3, 16)
    assert vout == pytest.approx(model.VREF + 5e-4 + 64 * (0.999 * 9.375e-3 + 3.5e-4), abs=1e-6)

    # a finite gain and the code ends, each from its own reset level
    parameters = model.model_parameters(0.999, 3.5e-4, 4e-4, 5e-4, 3.9e-4, GAINS)
    vout = model.run_model(parameters, tmp_path, 16, -9.375e-3, 0)
    expected = model_path(0.999, 3.5e-4 - 16 * 4e-4, model.VREF + 5e-4 - 16 * 3.9e-4, -9.375e-3, 16, GAINS)
    assert vout == pytest.approx(expected, abs=1e-7)
    assert math.isfinite(vout)

    vout = model.run_model(parameters, tmp_path, 16, 9.375e-3, 31)
    expected = model_path(0.999, 3.5e-4 + 15 * 4e-4, model.VREF + 5e-4 + 15 * 3.9e-4, 9.375e-3, 16, GAINS)
    assert vout == pytest.approx(expected, abs=1e-7)
