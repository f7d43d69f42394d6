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
    assert ".subckt runhush VIN VREF VOUT CLK RST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CHOP EN VDD VSS" in text


def test_macro_deck_ends_after_64_cycles():
    text = model.macro_deck("* header", "* cells", 1.62)
    assert "meas tran vout find v(out) at=6.699e-05" in text
    assert f"vin ins 0 {0.6 + 9.375e-3}" in text
    assert "vt4 t4s 0 1.62" in text and "vt3 t3s 0 0" in text and "vt0 t0s 0 0" in text


def test_macro_deck_holds_chop_low_and_probes_nothing():
    text = model.macro_deck("* header", "* cells", 1.8)
    assert "vchop chops 0 0\n" in text
    assert "save v(out)\n" in text
    assert "xdut.ch" not in text and "CHOP high" not in text


def test_chopped_macro_deck_probes_the_state_in_the_first_two_phase_2s():
    text = model.macro_deck("* header", "* cells", 1.62, 32, 18.75e-3, chop=True)
    assert text.splitlines()[0].endswith(", CHOP high")
    assert "vchop chops 0 1.62\n" in text
    assert "save v(out) v(xdut.ch)\n" in text
    assert "meas tran vout find v(out) at=3.499e-05" in text
    assert "meas tran ch_first find v(xdut.ch) at=3.25e-06" in text
    assert "meas tran ch_second find v(xdut.ch) at=4.25e-06" in text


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


# chopped mode

CHOPPED = {"GAIN_CHOP": 0.9983, "OFFSET_CHOP": 95.0e-6, "TRIM_STEP_CHOP": 103.5e-6, "RESET_STEP_CHOP": 1.41e-3,
           "FOLLOWER_STEP_CHOP": 102.7e-6, "STATE_OFFSET_CHOP": 0.62e-3, "VOUT_MIN": 0.2, "VOUT_MAX": 1.4}


def chopped_reads(state_offset, gains, vin_diff=0.05, offset=95.0e-6, gain=0.9983):
    parameters = {**CHOPPED, **gains, "STATE_OFFSET_CHOP": state_offset, "OFFSET_CHOP": offset, "GAIN_CHOP": gain}
    return records.chopped_trace(parameters, vin_diff, 16, 2)


@pytest.mark.parametrize("state_offset", [0.62e-3, -1.3e-3, 0.0])
@pytest.mark.parametrize("gains", [None, GAINS])
def test_state_offset_by_the_model_equations(state_offset, gains):
    ideal = {"OTA_GAIN_LOW": 1e15, "OTA_GAIN_REF": 1e15, "OTA_GAIN_HIGH": 1e15}
    vp0, vp1, vp2 = chopped_reads(state_offset, gains or ideal)
    assert model.state_offset(vp0, vp1, vp2, 0.9983, gains) == pytest.approx(state_offset, abs=1e-10)


def test_state_offset_whatever_the_input_and_offset_step():
    for vin_diff, offset in ((0.05, 95e-6), (-0.025, -2.1e-3), (0.0, 0.0)):
        vp0, vp1, vp2 = chopped_reads(0.62e-3, GAINS, vin_diff, offset)
        assert model.state_offset(vp0, vp1, vp2, 0.9983, GAINS) == pytest.approx(0.62e-3, abs=1e-10)


def test_state_offset_without_the_leak_is_off_by_its_share():
    vp0, vp1, vp2 = chopped_reads(0.62e-3, GAINS)
    assert abs(model.state_offset(vp0, vp1, vp2, 0.9983) - 0.62e-3) > 1e-6


def test_reset_step_per_code_from_two_reset_levels():
    low, high = (0, 0.6 + 1.41e-3 - 16 * 102.7e-6), (31, 0.6 + 1.41e-3 + 15 * 102.7e-6)
    assert model.reset_step_per_code(low, high) == pytest.approx(102.7e-6, rel=1e-9)
    assert model.reset_step_per_code(high, low) == pytest.approx(102.7e-6, rel=1e-9)


def test_state_probe_passes_a_then_b():
    model.check_state(1.79, 0.01, 1.8)
    model.check_state(0.82, 0.80, 1.62)


@pytest.mark.parametrize("first, second, message", [
    (0.01, 0.01, "not in state A"),
    (1.79, 1.79, "not in state B"),
    (0.9, 0.0, "not in state A"),
    (float("nan"), 0.0, "not in state A"),
])
def test_state_probe_fails(first, second, message):
    with pytest.raises(model.ModelError, match=message):
        model.check_state(first, second, 1.8)


def chopped_logs(parameters, cycles, vin_diff, first=1.79, second=0.01, state_ok=1):
    """Logs of the chopped bench's runs as the equations give them, with CH at the two probes."""
    up = records.chopped_trace(parameters, 0.05, 16, 12)
    down = records.chopped_trace(parameters, -0.025, 16, 12)
    decibels = {name: 20 * math.log10(parameters[key]) for name, key in
                (("gain_low_db", "OTA_GAIN_LOW"), ("gain_db", "OTA_GAIN_REF"), ("gain_high_db", "OTA_GAIN_HIGH"))}
    logs = {
        "macro": (f"vout = {records.chopped_trace(parameters, vin_diff, 16, cycles)[-1]!r}\n"
                  f"ch_first = {first}\nch_second = {second}\n"),
        "chop": (f"vp0 = {up[0]!r}\nvp1 = {up[1]!r}\nvp2 = {up[2]!r}\nvp12 = {up[12]!r}\n"
                 f"vn0 = {down[0]!r}\nvn12 = {down[12]!r}\nstate_ok = {state_ok}\n"),
        "ota": "".join(f"{name} = {value!r}\n" for name, value in decibels.items()),
    }
    for code in model.TRIM_CODES:
        trace = records.chopped_trace(parameters, 0.0, code, 4)
        logs[f"code{code:02d}"] = f"vstart = {trace[0]!r}\nvend = {trace[4]!r}\n"
    return logs


def test_chopped_bench_fits_its_parameters_back(tmp_path, monkeypatch):
    parameters = {**CHOPPED, **GAINS}
    logs = chopped_logs(parameters, 32, 18.75e-3)
    monkeypatch.setattr(model, "simulate_all", lambda decks, folder: logs)
    results = model.compare_chopped("* header", "* cells", 1.8, tmp_path, 32, 18.75e-3, 16)

    # the fits of g and e take the leak on the unchopped path, which misses about g V / A on every odd cycle
    assert results["gain_chop"] == pytest.approx(0.9983, rel=1e-5)
    assert results["offset_step_chop_uv"] == pytest.approx(95.0, abs=0.5)
    assert results["state_offset_chop_uv"] == pytest.approx(620.0, abs=0.5)
    assert results["trim_step_chop_uv"] == pytest.approx(103.5, abs=0.05)
    assert results["follower_step_chop_uv"] == pytest.approx(102.7, rel=1e-9)
    assert results["reset_step_chop_mv"] == pytest.approx(1.41, rel=1e-9)
    assert results["ch_first_v"] == 1.79 and results["ch_second_v"] == 0.01
    assert results["error_pct_fs"] < 1e-3


@pytest.mark.parametrize("first, second, state_ok, message", [
    (0.02, 0.01, 1, "first phase 2 after the release"),
    (1.79, 1.78, 1, "second phase 2 after the release"),
    (1.79, 0.01, 0, "state_ok = 0"),
])
def test_chopped_bench_fails_on_the_chopper_state(tmp_path, monkeypatch, capsys, first, second, state_ok, message):
    logs = chopped_logs({**CHOPPED, **GAINS}, 32, 18.75e-3, first, second, state_ok)
    monkeypatch.setattr(model, "simulate_all", lambda decks, folder: logs)
    monkeypatch.setattr(model, "bench_settings", lambda: ("* header", "* cells", 1.8, 27.0, tmp_path))
    assert model.main(["--bench", "--chop", "--cycles", "32", "--vin-mv", "18.75"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("model: error:") and message in error


def test_chopped_bench_decks(tmp_path, monkeypatch):
    seen = {}

    def record(decks, folder):
        seen.update(decks)
        raise model.ModelError("stop")

    monkeypatch.setattr(model, "simulate_all", record)
    with pytest.raises(model.ModelError):
        model.compare_chopped("* header", "* cells", 1.8, tmp_path, 32, 18.75e-3, 16)
    assert sorted(seen) == ["chop", "code00", "code31", "macro", "ota"]
    assert "v(xdut.ch)" in seen["macro"] and "vchop chops 0 1.8" in seen["macro"]
    assert seen["chop"].splitlines()[0].startswith("* runhush chopped mode")
    assert all("vchop chops 0 1.8" in seen[name] for name in ("code00", "code31"))


@pytest.mark.parametrize("arguments", [["--cycles", "31"], ["--cycles", "1"]])
def test_chop_refuses_an_odd_count(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        model.main(["--bench", "--chop", *arguments])
    assert stop.value.code == 2
    assert "must be even with --chop" in capsys.readouterr().err


def test_chop_without_environment_fails(monkeypatch, capsys):
    for name in model.BENCH_ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert model.main(["--bench", "--chop", "--cycles", "32"]) == 1
    assert "only under the sign-off" in capsys.readouterr().err


def test_chopped_model_run_known_answer(tmp_path):
    # an ideal OTA and unit gain: after an even count only the steps remain, after an odd one less V as well
    ideal = {"OTA_GAIN_LOW": 1e12, "OTA_GAIN_REF": 1e12, "OTA_GAIN_HIGH": 1e12}
    parameters = model.chopped_parameters(1.0, 1e-4, 1e-4, 1.4e-3, 1e-4, 0.6e-3, ideal)
    for cycles, vos in ((32, 0.0), (31, -0.6e-3)):
        vout = model.run_model(parameters, tmp_path, cycles, 18.75e-3, 16)
        assert vout == pytest.approx(model.VREF + 1.4e-3 + cycles * (18.75e-3 + 1e-4) + vos, abs=1e-9)
