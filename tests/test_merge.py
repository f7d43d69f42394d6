from pathlib import Path

import pytest

from runhush import merge

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Xm"):
            params = dict(word.split("=") for word in words[6:])
            found.append((words[1:5], words[5], {key: float(value) for key, value in params.items()}))
    return found


def test_parallel_fingers_are_summed_with_their_junctions():
    text, before, after = merge.merge((CASES / "merge_fingers.spice").read_text())
    assert (before, after) == (10, 7)
    merged = devices(text)
    three = [d for d in merged if d[0][1] == "A" and d[2]["w"] == 30]
    assert len(three) == 1
    terminals, model, params = three[0]
    assert model == "sky130_fd_pr__nfet_01v8_lvt" and params["l"] == 2
    # the swapped finger's drain area lands on the same side as the others'
    assert sorted([params["ad"], params["as"]]) == pytest.approx([7.5, 8.5])
    assert sorted([params["pd"], params["ps"]]) == pytest.approx([31.5, 34.5])
    assert {terminals[0], terminals[2]} == {"OUT", "VSS"}


def test_other_gate_length_width_and_narrow_fingers_stay_apart():
    text, _, _ = merge.merge((CASES / "merge_fingers.spice").read_text())
    merged = devices(text)
    assert [d for d in merged if d[0][1] == "B"][0][2]["w"] == 10
    assert [d for d in merged if d[2]["l"] == 4][0][2]["w"] == 10
    assert [d for d in merged if d[2]["w"] == 11][0][2]["l"] == 2
    narrow = [d for d in merged if d[1] == "sky130_fd_pr__nfet_01v8"]
    assert [d[2]["w"] for d in narrow] == [2, 2]


def test_shorted_dummies_leave_and_others_stay():
    text, _, _ = merge.merge((CASES / "merge_fingers.spice").read_text())
    merged = devices(text)
    assert not [d for d in merged if set(d[0]) == {"VSS"}]
    assert [d[0] for d in merged if d[0][1] == "VDD"] == [["VSS", "VDD", "VSS", "VSS"]]


def test_every_other_element_is_kept():
    text, _, _ = merge.merge((CASES / "merge_fingers.spice").read_text())
    for line in ("X8 A B OUT sky130_fd_pr__res_high_po w=1 l=6", "X9 A OUT sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
                 "Cw0 A OUT 1.5e-15", "Cw1 VDD VSS 2.5k"):
        assert line in text.splitlines()
    assert text.splitlines()[-1] == ".ends pair"
    assert ".subckt pair A B OUT VDD VSS" in text.splitlines()


def test_wide_devices_split_in_pieces_within_the_bin():
    text, before, after = merge.merge((CASES / "merge_wide.spice").read_text())
    assert (before, after) == (150, 3)
    widths = [d[2]["w"] for d in devices(text)]
    assert widths == [1000, 1000, 1000]
    assert sum(d[2]["ad"] for d in devices(text)) == pytest.approx(750)


def test_uneven_pieces_differ_by_one_finger():
    text = (CASES / "merge_wide.spice").read_text().replace("X149 ", "* X149 ")
    merged, _, after = merge.merge(text)
    assert after == 3
    assert sorted(d[2]["w"] for d in devices(merged)) == [980, 1000, 1000]


@pytest.mark.parametrize("text, message", [
    (".subckt a X Y\nX0 X Y X X sky130_fd_pr__nfet_01v8 w=10 l=1 m=2\n.ends a\n", "multiplier"),
    (".subckt a X Y\nX0 X Y X X sky130_fd_pr__nfet_01v8 w=10 l=1 bad\n.ends a\n", "unparsed"),
    (".subckt a X Y\nX0 X Y X X sky130_fd_pr__nfet_01v8 w=10 l=1x\n.ends a\n", "not a number"),
    (".subckt a X Y\nX0 X Y X X sky130_fd_pr__nfet_01v8 l=1\n.ends a\n", "without w"),
    (".subckt a X Y\nX0 X Y X X sky130_fd_pr__nfet_01v8 w=10 w=12 l=1\n.ends a\n", "twice"),
    (".subckt a X Y\nC0 X Y 1f\n.ends a\n", "no MOS"),
    (".subckt a X Y\nX0 X Y X X sky130_fd_pr__nfet_01v8 w=10 l=1\n", ".ends"),
    ("", "no MOS"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        merge.merge(text)


def test_command_line_writes_the_netlist_and_fails_on_a_missing_file(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merge.main([str(CASES / "merge_wide.spice"), str(out)]) == 0
    assert "150 devices merged into 3" in capsys.readouterr().out
    assert out.read_text().startswith("* written by runhush/merge.py")
    assert merge.main([str(tmp_path / "missing.spice"), str(out)]) == 1
