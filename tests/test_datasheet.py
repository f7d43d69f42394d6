import json
import zlib
from pathlib import Path

import pytest

from runhush import datasheet
from runhush.datasheet import DatasheetError, Figure, Row

CASES = Path(__file__).parent / "cases"
CORNERS = {"tt": datasheet.Corner("tt", 27.0, 1.8), "ss": datasheet.Corner("ss", -40.0, 1.62),
           "ff": datasheet.Corner("ff", 85.0, 1.98)}


def row(minimum=None, maximum=None, stretch=False):
    return Row("gain", "ota.gain_db", minimum, maximum, "dB", "gain", stretch, False)


LOW = Figure("ss temp=-40 vdd=1.62", 72.5, "dB", "schematic")
HIGH = Figure("ff temp=85 vdd=1.98", 77.9, "dB", "schematic")


# worst figure

@pytest.mark.parametrize("order", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_of_a_max_row_is_the_greatest(order):
    assert datasheet.worst(row(maximum=80), order) == HIGH


@pytest.mark.parametrize("order", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_of_a_min_row_is_the_least(order):
    assert datasheet.worst(row(minimum=72), order) == LOW


@pytest.mark.parametrize("order", [[LOW, HIGH], [HIGH, LOW]])
def test_reported_row_gives_the_greatest(order):
    assert datasheet.worst(row(stretch=True), order) == HIGH


def test_row_without_figures_fails():
    with pytest.raises(DatasheetError, match="no figure"):
        datasheet.worst(row(maximum=1), [])


# values.csv

def test_values_are_read():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert [figure.value for figure in values["noise_1k"]] == [31.2, 33.8]
    assert values["dc_gain"][0] == Figure("ss temp=-40 vdd=1.62", 76.3, "dB", "schematic")
    found = datasheet.worst(row(maximum=60), values["noise_1k"])
    assert (found.value, found.where) == (33.8, "ff temp=85 vdd=1.62")
    assert datasheet.worst(row(minimum=72), values["dc_gain"]).value == 76.3


def test_garbled_values_line_fails():
    with pytest.raises(DatasheetError, match=r"datasheet_values_garbled.csv:3"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_values_with_a_wrong_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nnoise_1k,31.2\n")
    with pytest.raises(DatasheetError, match="first line"):
        datasheet.read_values(path)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise_1k,tt,nan,nV/rtHz,schematic\n")
    with pytest.raises(DatasheetError, match="not finite"):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# trim logs

def test_trim_log_known_answer():
    assert datasheet.read_trim_log(CASES / "datasheet_trim_command.log") == {
        "code": 14, "residual_uv": 36.28, "untrimmed_uv": 902.18}


def test_trim_log_without_residual_fails():
    with pytest.raises(DatasheetError, match="residual_uv"):
        datasheet.read_trim_log(CASES / "datasheet_trim_no_residual.log")


@pytest.mark.parametrize("text, message", [
    ("code = 14\ncode = 15\nresidual_uv = 1\nuntrimmed_uv = 2\n", "found 2"),
    ("code = 40\nresidual_uv = 1\nuntrimmed_uv = 2\n", "not a code"),
    ("code = 14\nresidual_uv = 1.2.3\nuntrimmed_uv = 2\n", "not a number"),
])
def test_garbled_trim_log_fails(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_trim_log(path)


def test_missing_trim_sample_fails(tmp_path):
    with pytest.raises(DatasheetError, match="tt_sample_1"):
        datasheet.read_trim(tmp_path, ["tt"], 8)


# curve files

def test_scaled_pairs_are_read():
    curves = datasheet.read_scaled(CASES / "datasheet_pairs.dat", ["density", "index"])
    assert curves["scale"] == [10.0, 100.0, 1000.0]
    assert curves["density"] == [2e-7, 6e-8, 3e-8]
    assert curves["index"] == [1.0, 2.0, 3.0]


def test_noise_spectrum_known_answer():
    frequency, density = datasheet.noise_spectrum(CASES / "datasheet_noise_spectrum.dat")
    assert frequency[0] == 10 and frequency[-1] == 1e7
    assert density[frequency.index(1e3)] == pytest.approx(35e-9)


def test_short_spectrum_fails(tmp_path):
    path = tmp_path / "noise_spectrum.dat"
    path.write_text(" 1.0e+01 3.0e-07\n 1.0e+04 1.0e-08\n")
    with pytest.raises(DatasheetError, match="10 Hz to 10 MHz"):
        datasheet.noise_spectrum(path)


@pytest.mark.parametrize("text, message", [
    (" 1.0 2.0 1.0 3.0\n 2.0 2.5\n", "expected 4 numbers"),
    (" 1.0 2.0 1.0 3.0\n 2.0 2.5 3.0 3.5\n", "same scale"),
    (" 2.0 2.0 2.0 3.0\n 1.0 2.5 1.0 3.5\n", "does not increase"),
    (" 1.0 2.0 1.0 x\n 2.0 2.5 2.0 3.5\n", "not a number"),
    (" 1.0 2.0 1.0 3.0\n", "fewer than two"),
])
def test_garbled_curve_file_fails(tmp_path, text, message):
    path = tmp_path / "curve.dat"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_scaled(path, ["a", "b"])


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.loop_curves(tmp_path / "loop_gain.dat")


def test_falls_are_interpolated_and_rises_ignored():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    clock = [0.0, 1.0, 0.0, 1.0, 0.2]
    assert datasheet.falls(time, clock) == pytest.approx([1.5, 3.625])


def settle_case(path):
    # clock falls at 1, 2, 6 and 7 us; each trace is 9 mV before its own phase 2, then 1 mV (up) or 2 mV (down), then 0
    lines = []
    for index in range(1001):
        t = index * 10e-9
        high = any(a <= t < b for a, b in ((0.5e-6, 1.0e-6), (1.5e-6, 2.0e-6), (5.5e-6, 6.0e-6), (6.5e-6, 7.0e-6)))
        up = 9e-3 if t < 1.999e-6 else 1e-3 if t < 2.001e-6 else 0.0
        down = 9e-3 if t < 6.999e-6 else 2e-3 if t < 7.001e-6 else 0.0
        lines.append(f" {t:.8e} {up:.8e} {t:.8e} {down:.8e} {t:.8e} {float(high):.8e}")
    path.write_text("\n".join(lines) + "\n")


def test_settle_steps_start_at_the_phase_two_falls(tmp_path):
    path = tmp_path / "settle.dat"
    settle_case(path)
    steps = datasheet.settle_steps(path)
    up_time, up_error = steps["up"]
    down_time, down_error = steps["down"]
    assert up_time[0] == pytest.approx(5e-9, abs=1e-12)
    assert down_time[0] == pytest.approx(5e-9, abs=1e-12)
    assert (up_error[0], max(up_error)) == (1e-3, 1e-3)
    assert (down_error[0], max(down_error)) == (2e-3, 2e-3)
    assert up_time[-1] == pytest.approx(4.99e-6 - 1.995e-6, abs=1e-8)
    assert down_time[-1] == pytest.approx(9.99e-6 - 6.995e-6, abs=1e-8)


def test_settle_without_four_falls_fails(tmp_path):
    path = tmp_path / "settle.dat"
    path.write_text("".join(f" {t:e} 0 {t:e} 0 {t:e} 0\n" for t in (0.0, 1e-6, 2e-6)))
    with pytest.raises(DatasheetError, match="four CLK falls"):
        datasheet.settle_steps(path)


def test_dac_transfer_needs_all_codes(tmp_path):
    path = tmp_path / "dac_transfer.dat"
    path.write_text("".join(f" {code:e} {0.6 + code * 1e-4:e}\n" for code in range(32)))
    codes, output = datasheet.dac_transfer(path)
    assert output[31] - output[0] == pytest.approx(31e-4)
    path.write_text("".join(f" {code:e} 0.6\n" for code in range(31)))
    with pytest.raises(DatasheetError, match="0 to 31"):
        datasheet.dac_transfer(path)


# records

def test_source_record_is_read():
    command, rows = datasheet.read_record(CASES / "datasheet_source_impedance.csv", datasheet.SOURCE_HEADER,
                                          datasheet.SOURCE_RESULTS)
    assert command == "written by hand as a test case"
    assert rows[2] == {"corner": "ss", "rsource_ohm": 1e4, "csource_f": 0.0, "offset_uv": -140.0, "shift_uv": -176.2}
    assert rows[4]["shift_uv"] is None and rows[4]["offset_uv"] is None


def test_failed_is_refused_outside_the_result_columns(tmp_path):
    path = tmp_path / "source_impedance.csv"
    path.write_text("# x\ncorner,rsource_ohm,csource_f,offset_uv,shift_uv\ntt,failed,0,1.0,2.0\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_record(path, datasheet.SOURCE_HEADER, datasheet.SOURCE_RESULTS)


def test_source_table_takes_the_largest_shift_magnitude():
    _, rows = datasheet.read_record(CASES / "datasheet_source_impedance.csv", datasheet.SOURCE_HEADER,
                                    datasheet.SOURCE_RESULTS)
    text = datasheet.source_table({"source": rows, "source_command": "x"})
    assert "| Source resistance | no capacitor | 100 pF |" in text
    assert "| 10 kOhm | 176 |  |" in text
    assert "| 100 Ohm | 0 | failed |" in text
    ordered = datasheet.source_table({"source": rows[::-1], "source_command": "x"})
    assert "| 10 kOhm | 176 |  |" in ordered and "| 100 Ohm | 0 | failed |" in ordered


def test_record_without_its_command_fails(tmp_path):
    path = tmp_path / "ota_gain_range.csv"
    path.write_text("corner,temp,vdd,vout_v,gain_db\ntt,27,1.8,0.6,78.0\n")
    with pytest.raises(DatasheetError, match="'#' comment"):
        datasheet.read_record(path, datasheet.GAIN_RANGE_HEADER)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_record(tmp_path / "source_impedance.csv", datasheet.SOURCE_HEADER)


def test_source_region_is_quoted():
    assert datasheet.source_region(CASES / "datasheet_source_impedance.md") == [
        "On the grid above the trimmed offset holds at every corner:", "",
        "- with no capacitor: any source resistance up to 1 kOhm",
        "- with 100 pF: any source resistance up to 10 kOhm"]


def test_source_record_without_region_fails(tmp_path):
    path = tmp_path / "source_impedance.md"
    path.write_text("# Source\n\nThe region is not stated here.\n\n## Region\n\n## Runs\n\nText.\n")
    with pytest.raises(DatasheetError, match="no Region section"):
        datasheet.source_region(path)


# report and wording

def report(verdict, items, notes=()):
    return {"verdict": verdict, "version": "1", "checks": {
        "spec": {"status": "open", "items": items, "notes": list(notes)},
        "faults": {"status": "pass", "items": []}}}


def test_verdict_names_the_open_row():
    items = [{"name": "noise_1k", "status": "pass"},
             {"name": "model_agreement", "status": "fail", "pending": "not built"}]
    assert datasheet.verdict_line(report("OPEN", items)) == "SIGNOFF OPEN (spec:model_agreement open)"


def test_row_status_of_stretch_and_pending_rows():
    items = [{"name": "model_agreement", "status": "fail", "pending": "not built"}]
    notes = ["stretch row gain, missed on the schematic: 70 dB (at least 72) at tt"]
    data = report("OPEN", items, notes)
    assert datasheet.row_status(data, row(minimum=72, stretch=True)) == "missed"
    assert datasheet.row_status(data, Row("model_agreement", "model.error_pct_fs", None, 1, "%", "", False, False)) == "not measured"
    with pytest.raises(DatasheetError, match="no result"):
        datasheet.row_status(data, Row("other", "x.y", None, 1, "%", "", False, False))


def test_report_without_a_faults_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PASS", "version": "1", "checks": {"spec": {"status": "pass", "items": []}}}))
    with pytest.raises(DatasheetError, match="faults"):
        datasheet.read_report(path)


def test_netlist_label_refuses_a_schematic_ota():
    figures = [Figure("tt", 1.0, "%", "schematic")]
    notes = ["runhush_ota, runhush_bias: simulated from the SPICE netlist, with no layout extracted"]
    with pytest.raises(DatasheetError, match="schematic"):
        datasheet.netlist_label(figures, row(maximum=1), {"runhush_ota"}, report("PASS", [], notes))
    good = report("PASS", [], ["runhush_bias, runhush_clkgen: simulated from the SPICE netlist, with no layout extracted"])
    label = datasheet.netlist_label(figures, row(maximum=1), {"runhush_ota"}, good)
    assert label == "extracted OTA, schematic integrator, trim DAC, bias and clock generator"
    other = report("PASS", [], ["runhush_clkgen: simulated from the SPICE netlist, with no layout extracted"])
    label = datasheet.netlist_label(figures, row(maximum=1), {"runhush_ota", "runhush_bias"}, other)
    assert label == "extracted OTA and bias, schematic integrator, trim DAC and clock generator"
    with pytest.raises(DatasheetError, match="runhush_bias was simulated from its schematic"):
        datasheet.netlist_label(figures, row(maximum=1), {"runhush_ota", "runhush_bias"}, good)
    with pytest.raises(DatasheetError, match="gives no block a layout"):
        datasheet.netlist_label(figures, row(maximum=1), set(), good)


@pytest.mark.parametrize("where, text", [
    ("ff temp=85 vdd=1.62", "ff, 85 C, 1.62 V"),
    ("ss temp=-40", "ss, -40 C, 1.62 V"),
    ("tt sample 6", "tt, 27 C, 1.8 V, sample 6"),
])
def test_place(where, text):
    assert datasheet.place(where, CORNERS) == text


def test_unknown_place_fails():
    with pytest.raises(DatasheetError, match="unknown place"):
        datasheet.place("xx temp=85", CORNERS)


def test_limit_text():
    assert datasheet.limit_text(row(minimum=72)) == "min 72 dB"
    assert datasheet.limit_text(row(maximum=80)) == "max 80 dB"
    assert datasheet.limit_text(row(stretch=True)) == "none"


def test_png_says_it_is_generated():
    from runhush import curves

    picture = curves.dac_transfer({"tt": (list(range(32)), [0.6 + code * 1e-4 for code in range(32)])})
    assert picture.startswith(b"\x89PNG")
    chunks, index = [], 8
    while index < len(picture):
        length = int.from_bytes(picture[index:index + 4], "big")
        kind, body = picture[index + 4:index + 8], picture[index + 8:index + 8 + length]
        if kind == b"tEXt":
            chunks.append(body.replace(b"\0", b": ").decode())
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            chunks.append(key.decode() + ": " + zlib.decompress(rest[1:]).decode())
        index += 12 + length
    assert any("generated by make datasheet" in chunk for chunk in chunks)


def test_describe_names_the_drawn_blocks_first():
    assert datasheet.describe(set()) == "schematic blocks"
    assert datasheet.describe(set(datasheet.BLOCKS)) == "extracted OTA, integrator, trim DAC, bias and clock generator"
    assert datasheet.describe({"runhush_bias", "runhush_ota"}) == (
        "extracted OTA and bias, schematic integrator, trim DAC and clock generator")


def test_record_netlist_follows_its_configuration():
    tables = datasheet.load_configuration(datasheet.ROOT / "signoff/runhush.toml")
    assert datasheet.record_netlist("signoff sim signoff/runhush.toml ota --corner tt") == (
        datasheet.describe(datasheet.extracted_cells(tables)))
    assert datasheet.record_netlist("signoff sim signoff/runhush.toml ota --corner tt --schematic") == "schematic blocks"
    with pytest.raises(DatasheetError, match="can't be told"):
        datasheet.record_netlist("python3 -m runhush.records")


def test_main_fails_plainly_on_a_missing_run(tmp_path, capsys):
    out = tmp_path / "out"
    assert datasheet.main(["--run", str(tmp_path / "signoff"), "--out", str(out)]) == 1
    assert f"missing {tmp_path / 'signoff' / 'runhush' / 'spec' / 'values.csv'}" in capsys.readouterr().err
    assert not out.exists()


def test_record_result_is_the_last_paragraph_of_its_section(tmp_path):
    path = tmp_path / "model_noise.md"
    path.write_text("# Model noise\n\nText.\n\n## Result\n\nThe record passes when it passes.\n\nPass.\n\n## Later\n\nMore.\n")
    assert datasheet.record_title(path) == "Model noise"
    assert datasheet.record_result(path) == "Pass."
    path.write_text("# Model noise\n\nText.\n")
    assert datasheet.record_result(path) is None
    path.write_text("Model noise without a title\n")
    with pytest.raises(DatasheetError, match="title"):
        datasheet.record_title(path)


def test_chop_noise_figures_need_each_name_once(tmp_path):
    path = tmp_path / "post.log"
    lines = [f"{name} = 1.5" for name in datasheet.CHOP_NOISE_FIGURES]
    path.write_text("\n".join(lines) + "\n")
    assert datasheet.chop_noise_figures(path)["vn_10_nv"] == 1.5
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(DatasheetError, match="cg_pf"):
        datasheet.chop_noise_figures(path)
    path.write_text("\n".join(lines + lines[-1:]) + "\n")
    with pytest.raises(DatasheetError, match="found 2"):
        datasheet.chop_noise_figures(path)


def test_chop_noise_curve_takes_the_chopped_column(tmp_path):
    path = tmp_path / "chop_noise_estimate.dat"
    path.write_text("10 3e-7 3e-8\n100 1e-7 3e-8\n")
    assert datasheet.chop_noise_curve(path) == ([10.0, 100.0], [3e-8, 3e-8])
    path.write_text("10 3e-7 0\n100 1e-7 3e-8\n")
    with pytest.raises(DatasheetError, match="not positive"):
        datasheet.chop_noise_curve(path)


def test_values_line_without_a_unit_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nchop_sequence,tt,1.0,,schematic\n")
    assert datasheet.read_values(path)["chop_sequence"][0].unit == ""
    path.write_text("row,where,value,unit,netlist\nchop_sequence,tt,,,schematic\n")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_values(path)
