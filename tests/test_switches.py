import pytest

from runhush import switches

CELL = """* cell
.subckt runhush_bias CHOP EN IOTA IDAC VDD VSS
Xm1 VDD EN enb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
Xm2 VSS EN enb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Xm3 IOTA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
Xm4 n1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
Xm5 pen enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
Xm6 IOTA n1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4
Cw0 CHOP EN 2e-15
.ends
"""


def test_open_switches_go_and_series_ones_are_shorted():
    bare, counts = switches.without_switches(CELL)
    lines = bare.splitlines()
    assert lines[0] == ".subckt runhush_bias_bare CHOP EN IOTA IDAC VDD VSS"
    assert counts == {"deleted": 3, "shorted": 2}
    assert not any(line.startswith(("Xm1 ", "Xm3 ", "Xm4 ")) for line in lines)
    assert "vshort1 VSS enb 0" in lines and "vshort2 pen VDD 0" in lines
    assert any(line.startswith("Xm6 ") for line in lines) and "Cw0 CHOP EN 2e-15" in lines
    assert lines[-1] == ".ends runhush_bias_bare"


def test_no_inverter_on_en_fails():
    text = CELL.replace("Xm2 VSS EN enb VSS", "Xm2 VSS CHOP enb VSS")
    with pytest.raises(switches.SwitchError, match="inverter output"):
        switches.without_switches(text)


def test_missing_cell_fails():
    with pytest.raises(switches.SwitchError, match="no subcircuit"):
        switches.without_switches(CELL.replace("runhush_bias", "other"))


def test_a_dead_bias_fails():
    log = "i(viota_cell_low) = 1e-12\n"
    with pytest.raises(switches.SwitchError, match="not a running bias"):
        switches.currents(log, ["iota_cell_low"])


def test_shifts_in_percent():
    values = {f"{output}_{kind}_{chop}": 10.0 for output in ("iota", "idac") for kind in ("cell", "bare")
              for chop in ("low", "high")}
    values["iota_cell_high"] = 10.01
    result = switches.shifts(values)
    assert result["iota_high"] == pytest.approx(0.1)
    assert result["idac_low"] == 0


def test_outside_the_sign_off_it_refuses(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert switches.main(["--bench"]) == 1
