from pathlib import Path

import pytest

from runhush import source

TRIM_VALUES = Path(__file__).resolve().parent / "cases" / "source_trim_values.csv"

CASES = source.ROOT / "tests/cases"
ROOM = {"tt": ("offset_trimmed_typical", 250.0, 198.3, 51.7),
        "ss": ("offset_trimmed_corners", 1000.0, 518.6, 481.4),
        "ff": ("offset_trimmed_corners", 1000.0, 518.6, 481.4)}


def line(corner, rsource, csource, offset, settle=None):
    point = f"csource={csource} rsource={rsource}" + (f" settle={settle}" if settle is not None else "")
    return f"source {corner} {point}: vstart=0.60045, vend=0.6018, iin=2.57e-09, offset_uv={offset}, input_current_na=2.57"


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("10p", 1e-11), ("100.0", 100.0), ("0", 0.0), ("0.0", 0.0),
                                         ("1n", 1e-9), ("2meg", 2e6), ("3m", 3e-3), ("-40.0", -40.0), ("1.62", 1.62),
                                         ("1e3", 1e3), ("4.5U", 4.5e-6)])
def test_spice_numbers(text, value):
    assert source.spice_number(text) == pytest.approx(value, rel=1e-12, abs=1e-30)


@pytest.mark.parametrize("text", ["", "k", "1 k", "1kk", "abc", "1..2", "inf", "nan"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(source.RecordError):
        source.spice_number(text)


def test_a_run_line_is_read():
    runs = source.parse_runs(line("ss", "10k", "100p", "-12.5") + "\n", "source")
    assert len(runs) == 1
    run = runs[0]
    assert run.corner == "ss"
    assert run.point == {"csource": pytest.approx(1e-10), "rsource": pytest.approx(1e4)}
    assert run.figures["offset_uv"] == -12.5
    assert run.fault is None


def test_other_lines_are_left_out():
    text = "\n".join(["row dc_gain, met on the schematic: 77 dB", "ota tt: gain_db=77.4",
                      line("tt", "100.0", "0.0", "336.52"), "Not a sign-off. Schematic of runhush_clkgen"])
    runs = source.parse_runs(text, "source")
    assert [run.figures["offset_uv"] for run in runs] == [336.52]


def test_a_failed_run_keeps_its_fault():
    text = "source tt csource=1n rsource=100k: ngspice exited with 1: no line 'offset_uv = number' was printed; see run.log"
    run = source.parse_runs(text, "source")[0]
    assert run.figures is None
    assert "ngspice exited" in run.fault


def test_a_figure_without_value_is_a_fault():
    run = source.parse_runs("source tt csource=0.0 rsource=1k: vstart=0.6, offset_uv=none", "source")[0]
    assert run.figures is None
    assert "offset_uv" in run.fault


@pytest.mark.parametrize("text", ["source tt", "source tt csource=0.0 rsource=1k offset_uv=3",
                                  "source tt csource=0.0 rsource=1k mismatch: offset_uv=3",
                                  "source tt csource=zero rsource=1k: offset_uv=3"])
def test_unreadable_lines_are_refused(text):
    with pytest.raises(source.RecordError):
        source.parse_runs(text, "source")


def grid(lines, corners=("tt",), resistances=(100.0, 1e3), capacitances=(0.0, 1e-11)):
    runs = source.parse_runs("\n".join(lines), "source")
    return source.impedance_points({corner: runs for corner in corners}, list(corners), list(resistances),
                                   list(capacitances))


def shift(points, rsource, csource):
    return next(p for p in points if p.rsource == rsource and p.csource == csource).shift_uv


def test_shift_is_the_offset_less_the_base():
    points = grid([line("tt", "100.0", "0.0", "300.0"), line("tt", "1k", "0.0", "180.0"),
                   line("tt", "100.0", "10p", "347.5"), line("tt", "1k", "10p", "300.0")])
    assert shift(points, 100.0, 0.0) == 0
    assert shift(points, 1e3, 0.0) == pytest.approx(-120.0)
    assert shift(points, 100.0, 1e-11) == pytest.approx(47.5)
    assert shift(points, 1e3, 1e-11) == pytest.approx(0.0)


def test_settled_runs_are_kept_apart_from_the_grid():
    points = grid([line("tt", "100.0", "0.0", "300.0"), line("tt", "1k", "0.0", "310.0"),
                   line("tt", "1k", "0.0", "200.0", settle="50.0"), line("tt", "100.0", "10p", "300.0"),
                   line("tt", "1k", "10p", "300.0")])
    assert shift(points, 1e3, 0.0) == pytest.approx(10.0)


def test_a_missing_point_is_a_failure():
    points = grid([line("tt", "100.0", "0.0", "300.0"), line("tt", "1k", "0.0", "310.0"), line("tt", "100.0", "10p", "300.0")])
    missing = next(p for p in points if p.rsource == 1e3 and p.csource == 1e-11)
    assert missing.shift_uv is None and "no result" in missing.fault


def test_a_failed_base_fails_every_shift():
    points = grid(["source tt csource=0.0 rsource=100.0: ngspice failed; see run.log", line("tt", "1k", "0.0", "310.0"),
                   line("tt", "100.0", "10p", "300.0"), line("tt", "1k", "10p", "300.0")])
    assert all(p.shift_uv is None for p in points)
    assert all("100 Ohm" in p.fault or "ngspice failed" in p.fault for p in points)


def test_a_missing_log_fails_its_corner():
    points = source.impedance_points({"tt": None}, ["tt"], [100.0], [0.0])
    assert points[0].shift_uv is None and "no log" in points[0].fault


def test_a_repeated_point_is_refused():
    with pytest.raises(source.RecordError, match="2 runs"):
        grid([line("tt", "100.0", "0.0", "300.0"), line("tt", "100.0", "0.0", "301.0")])


def test_the_grid_needs_the_trim_source():
    with pytest.raises(source.RecordError, match="100 Ohm"):
        grid([line("tt", "1k", "0.0", "300.0")], resistances=(1e3,), capacitances=(0.0,))


@pytest.mark.parametrize("value, inside", [(51.0, True), (-51.0, True), (52.0, False), (-52.0, False), (103.4, False)])
def test_the_room_holds_either_sign_at_tt(value, inside):
    assert source.holds(source.Point("tt", 1e3, 0.0, 0.0, value), ROOM) is inside


def test_the_corners_have_their_own_room():
    point = source.Point("ss", 1e3, 0.0, 0.0, -200.0)
    assert source.holds(point, ROOM)
    assert not source.holds(source.Point("tt", 1e3, 0.0, 0.0, -200.0), ROOM)


def points_from(shifts, corner="tt"):
    return [source.Point(corner, r, c, 0.0, value) for (r, c), value in shifts.items()]


@pytest.mark.parametrize("reverse", [False, True])
def test_region_stops_at_the_first_point_out(reverse):
    shifts = {(100.0, 0.0): 0.0, (1e3, 0.0): -20.0, (3e3, 0.0): -60.0, (1e4, 0.0): 10.0,
              (100.0, 1e-9): 45.0, (1e3, 1e-9): 50.0, (3e3, 1e-9): 49.0, (1e4, 1e-9): 30.0}
    points = points_from(shifts)
    if reverse:
        points.reverse()
    largest = source.region(points, [], ROOM, [1e4, 3e3, 100.0, 1e3], [0.0, 1e-9])
    assert largest == {0.0: 1e3, 1e-9: 1e4}
    assert source.least_capacitance_for_all(largest, [100.0, 1e3, 3e3, 1e4]) == 1e-9


def test_region_is_none_where_the_first_point_is_out():
    shifts = {(100.0, 1e-11): 60.0, (1e3, 1e-11): 0.0}
    largest = source.region(points_from(shifts), [], ROOM, [100.0, 1e3], [1e-11])
    assert largest == {1e-11: None}
    assert source.least_capacitance_for_all(largest, [100.0, 1e3]) is None


def test_a_settled_run_out_removes_its_point():
    shifts = {(100.0, 1e-9): 0.0, (1e4, 1e-9): 20.0}
    settled = [source.Point("tt", 1e4, 1e-9, 0.0, -80.0)]
    assert source.region(points_from(shifts), settled, ROOM, [100.0, 1e4], [1e-9]) == {1e-9: 100.0}


def test_a_failed_point_is_out():
    points = points_from({(100.0, 0.0): 0.0}) + [source.Point("tt", 1e3, 0.0, fault="ngspice failed")]
    assert source.region(points, [], ROOM, [100.0, 1e3], [0.0]) == {0.0: 100.0}


def test_every_corner_must_hold():
    points = points_from({(100.0, 0.0): 0.0, (1e3, 0.0): 40.0}) + points_from({(100.0, 0.0): 0.0, (1e3, 0.0): -500.0}, "ss")
    assert source.region(points, [], ROOM, [100.0, 1e3], [0.0]) == {0.0: 100.0}


def test_room_comes_from_the_limits_file():
    room = source.trim_room(values_path=TRIM_VALUES)
    assert room["tt"][1] == 250 and room["ss"][1] == 1000 and room["ff"][1] == 1000
    assert room["tt"][3] == pytest.approx(51.7)
    assert room["ss"][3] == pytest.approx(481.4)


def test_a_limits_file_without_the_row_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "offset_trimmed_typical"\nfigure = "trim.residual_uv"\nmax = 250\n')
    with pytest.raises(source.RecordError, match="offset_trimmed_corners"):
        source.trim_room(limits, TRIM_VALUES)


def test_a_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(source.RecordError):
        source.trim_room(tmp_path / "none.toml", TRIM_VALUES)


def test_a_missing_or_incomplete_values_file_is_refused(tmp_path):
    with pytest.raises(source.RecordError, match="can't be read"):
        source.trim_room(values_path=tmp_path / "values.csv")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\noffset_trimmed_typical,tt sample 1,10,uV,schematic\n")
    with pytest.raises(source.RecordError, match="no figure of offset_trimmed_corners"):
        source.trim_room(values_path=values)


def write_logs(folder, corners, offsets):
    for corner in corners:
        lines = [line(corner, r, c, offsets.get((corner, r, c), "300.0")) for r in ("100.0", "1k") for c in ("0.0", "10p")]
        (folder / f"{corner}.log").write_text("\n".join(lines) + "\nNot a sign-off.\n")


def run_impedance(folder, settled=""):
    return source.main(["impedance", "--corners", "tt ss ff", "--rsource", "100,1k", "--csource", "0,10p",
                        "--settled", settled, "--logs", str(folder), "--values", str(TRIM_VALUES), "--csv", str(folder / "out.csv"),
                        "--md", str(folder / "out.md")])


def test_records_are_written(tmp_path):
    write_logs(tmp_path, ["tt", "ss", "ff"], {("tt", "1k", "0.0"): "240.0", ("ss", "100.0", "10p"): "400.0"})
    assert run_impedance(tmp_path) == 0
    rows = (tmp_path / "out.csv").read_text().splitlines()
    assert rows[0].startswith("# generated by make source-records from signoff sim bench/records.toml source")
    assert rows[1] == "corner,rsource_ohm,csource_f,offset_uv,shift_uv"
    assert "tt,1000,0,240.00,-60.00" in rows
    assert "ss,100,1e-11,400.00,100.00" in rows
    assert len(rows) == 2 + 12
    text = (tmp_path / "out.md").read_text()
    assert "| 1 kOhm | -60.0 (out) | +0.0 |" in text
    assert "- with no capacitor, a source resistance up to 100 Ohm" in text
    assert "- with 10 pF, a source resistance up to 1 kOhm" in text
    assert "- any source resistance up to 1 kOhm with a capacitance of 10 pF or more" in text


def test_a_missing_log_is_written_as_failed(tmp_path):
    write_logs(tmp_path, ["tt", "ss"], {})
    assert run_impedance(tmp_path) == 1
    rows = (tmp_path / "out.csv").read_text().splitlines()
    assert "ff,100,0,failed,failed" in rows
    assert "no log for ff" in (tmp_path / "out.md").read_text()


def test_a_missing_settled_log_is_a_failure(tmp_path):
    write_logs(tmp_path, ["tt", "ss", "ff"], {})
    assert run_impedance(tmp_path, settled="1k:10p:50") == 1
    assert "| tt | 1 kOhm | 10 pF | 50 | +0.0 | failed | failed |" in (tmp_path / "out.md").read_text()


def test_a_settled_point_is_read(tmp_path):
    write_logs(tmp_path, ["tt", "ss", "ff"], {})
    (tmp_path / "settled_1k_10p.log").write_text("\n".join(line(corner, "1k", "10p", value, settle="50.0")
                                                         for corner, value in (("tt", "230.0"), ("ss", "350.0"), ("ff", "290.0"))))
    assert run_impedance(tmp_path, settled="1k:10p:50") == 0
    text = (tmp_path / "out.md").read_text()
    assert "| tt | 1 kOhm | 10 pF | 50 | +0.0 | -70.0 (out) | +2.57 |" in text
    assert "| ss | 1 kOhm | 10 pF | 50 | +0.0 | +50.0 | +2.57 |" in text
    assert "- with no capacitor, a source resistance up to 1 kOhm" in text
    assert "- with 10 pF, a source resistance up to 100 Ohm" in text


def test_one_sentence_where_every_capacitance_reaches_alike(tmp_path):
    write_logs(tmp_path, ["tt", "ss", "ff"], {("tt", "1k", "0.0"): "240.0", ("tt", "1k", "10p"): "370.0"})
    assert run_impedance(tmp_path) == 0
    text = (tmp_path / "out.md").read_text()
    assert ("The trimmed offset holds at every corner for a source resistance up to 100 Ohm, with any capacitance "
            "from none to 10 pF.") in text


@pytest.mark.parametrize("settled", ["1k:10p", "1k:10p:x", "1k:zz:5"])
def test_garbled_settled_points_are_refused(tmp_path, settled):
    write_logs(tmp_path, ["tt", "ss", "ff"], {})
    assert run_impedance(tmp_path, settled=settled) == 2


def gain_line(corner, temp, vdd, gains):
    figures = ", ".join(f"gain_{mv}_db={value}" for mv, value in zip(source.VOUT_MV, gains))
    return f"ota_range {corner} temp={temp} vdd={vdd}: {figures}"


def test_gain_rows_are_read():
    gains = [60.0 + index for index in range(13)]
    runs = source.parse_runs(gain_line("ff", "85.0", "1.62", gains) + "\n" + gain_line("ff", "27.0", "1.62", [1] * 13), "ota_range")
    rows = source.gain_rows({"ff": runs}, ["ff"], [85.0], [1.62])
    assert [row[3] for row in rows] == pytest.approx([0.2 + 0.1 * index for index in range(13)])
    assert [row[4] for row in rows] == gains
    assert rows[0][:3] == ("ff", 85.0, 1.62)


def test_a_missing_gain_is_a_failure(tmp_path):
    gains = [70.0] * 12
    (tmp_path / "tt.log").write_text(gain_line("tt", "27.0", "1.8", gains) + "\n")
    code = source.main(["gain-range", "--corners", "tt", "--temp", "27", "--vdd", "1.8,1.62", "--logs", str(tmp_path),
                        "--csv", str(tmp_path / "gain.csv")])
    assert code == 1
    rows = (tmp_path / "gain.csv").read_text().splitlines()
    assert rows[1] == "corner,temp,vdd,vout_v,gain_db"
    assert "tt,27,1.8,1.3,70.000" in rows
    assert "tt,27,1.8,1.4,failed" in rows
    assert "tt,27,1.62,0.2,failed" in rows
    assert len(rows) == 2 + 26


def test_a_figure_printed_more_than_once_is_a_fault():
    run = source.parse_runs("ota_range tt temp=27.0 vdd=1.8: gain_now=70.7..77.7, gain_200_db=70.733", "ota_range")[0]
    assert run.figures is None
    assert "gain_now" in run.fault


@pytest.mark.parametrize("order", [[0.0, 1e-11, 1e-10, 1e-9], [1e-9, 1e-10, 1e-11, 0.0]])
def test_least_capacitance_in_either_order(order):
    reach = {0.0: 100.0, 1e-11: 1e3, 1e-10: 1e5, 1e-9: 1e5}
    largest = {c: reach[c] for c in order}
    assert source.least_capacitance_for_all(largest, [100.0, 1e3, 1e5]) == 1e-10
