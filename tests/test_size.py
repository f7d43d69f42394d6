import math
import shutil

import pytest

from runhush import size


def test_paper_load_ratio_known_answer():
    assert size.paper_load_ratio(1.0, 8, 12) == pytest.approx(4 / 9, rel=1e-12)
    assert size.paper_load_ratio(1.0, 12, 8) == pytest.approx(9 / 4, rel=1e-12)
    assert size.paper_load_ratio(2.0, 8, 12) == pytest.approx(8 / 9, rel=1e-12)


def test_load_term_falls_toward_zero_as_l3_grows():
    terms = [size.paper_load_ratio(1.0, 8, l3) for l3 in (12, 24, 48, 96, 1e6)]
    assert all(a > b for a, b in zip(terms, terms[1:]))
    assert terms[1] == pytest.approx(terms[0] / 4, rel=1e-12)
    assert terms[-1] < 1e-9


def test_load_term_is_drain_noise_over_gm1_squared():
    assert size.load_term(4e-24, 2e-4) == pytest.approx(1e-16, rel=1e-12)
    assert size.load_term(4e-24, 4e-4) == pytest.approx(2.5e-17, rel=1e-12)
    with pytest.raises(size.SizeError):
        size.load_term(4e-24, 0.0)


def test_aliasing_reduces_to_unfolded_density_when_wct_small():
    s0, period = 1e-15, 1e-6
    wc = 1e-3 / period
    for frequency in (0.01, 0.05, 0.1):
        unfolded = s0 / (1 + (2 * math.pi * frequency / wc) ** 2)
        folded = size.aliased_density(s0, wc, period, period, frequency)
        assert folded == pytest.approx(unfolded, rel=1e-3)


def test_aliasing_grows_as_wct_when_large():
    s0, period, hold = 1e-15, 1e-6, 0.5e-6
    low = size.aliased_density(s0, 100 / period, period, hold, 1e3)
    high = size.aliased_density(s0, 200 / period, period, hold, 1e3)
    assert high / low == pytest.approx(2.0, rel=1e-3)
    expected = (hold / period) ** 2 * s0 * 50 * (math.sin(math.pi * 1e3 * hold) / (math.pi * 1e3 * hold)) ** 2
    assert low == pytest.approx(expected, rel=1e-3)


def test_sampled_ktc_known_answer():
    # 2kT/C at 300 K on 4 pF is 45.5 uV; a factor of 2 in C or T moves it by 1.41
    rms, folded = size.sampled_ktc(4e-12, 300.0)
    assert rms == pytest.approx(45.51e-6, rel=2e-3)
    assert size.sampled_ktc(2e-12, 300.0)[0] / rms == pytest.approx(math.sqrt(2), rel=1e-6)
    assert size.sampled_ktc(4e-12, 600.0)[1] / folded == pytest.approx(math.sqrt(2), rel=1e-6)


def test_sampled_ktc_refuses_bad_input():
    with pytest.raises(size.SizeError):
        size.sampled_ktc(0, 300.0)
    with pytest.raises(size.SizeError):
        size.sampled_ktc(4e-12, -1.0)


def test_missing_table_raises(tmp_path):
    with pytest.raises(size.SizeError):
        size.load_table(tmp_path / "nfet_01v8.csv")


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "nfet_01v8.csv"
    path.write_text(",".join(size.COLUMNS) + "\n" + "1,10,0.5,1e-6,abc,1e-7,1e-14,1e-22,1e-24\n")
    with pytest.raises(size.SizeError):
        size.load_table(path)
    path.write_text(",".join(size.COLUMNS[:-1]) + "\n1,10,0.5,1e-6,1e-5,1e-7,1e-14,1e-22\n")
    with pytest.raises(size.SizeError):
        size.load_table(path)


def test_ngspice_output_without_spectrum_raises():
    with pytest.raises(size.SizeError):
        size.parse_ota("dev xm3 1e-5 1e-13\n")


def test_per_device_table_agrees_with_ngspice_noise(tmp_path):
    # The tables are swept at |vds| 0.6 V with the body on the source, while the pair's
    # well sits on vdd and each device has its own vds, so each group agrees within
    # 25 % in power and the total within 15 %. A factor of 2 in any group fails.
    assert shutil.which("ngspice"), "ngspice is not installed, so the per-device noise table can't be checked"
    devices = size.read_netlist()
    tables = {}
    for flavour in sorted({d["model"] for d in devices if d["model"].startswith(("nfet", "pfet"))}):
        lengths = sorted({d["l"] for d in devices if d["model"] == flavour})
        tables[flavour] = size.Device(size.sweep_flavour(flavour, lengths, tmp_path))
    currents, _, contributions, total = size.simulate_ota(devices, tmp_path)
    rows, _, _, _ = size.predicted_contributions(devices, tables, currents)
    predicted = size.grouped({name: row["flicker"] + row["thermal"] for name, row in rows.items()})
    simulated = size.grouped(contributions)
    for group in ("pair", "load"):
        assert predicted[group] == pytest.approx(simulated[group], rel=0.25)
    assert sum(predicted.values()) == pytest.approx(total, rel=0.15)
