import math
import shutil

import numpy as np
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
    # The tables are swept at |vds| 0.6 V with the body on the source, while each device
    # has its own vds and body, so each group agrees within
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


def test_white_equivalent_of_the_sampled_ktc():
    assert size.white_equivalent(45.5e-6, 1e6) * 1e9 == pytest.approx(64.3, abs=0.05)
    assert size.white_equivalent(45.5e-6, 0.5e6) == pytest.approx(math.sqrt(2) * size.white_equivalent(45.5e-6, 1e6))


def test_white_equivalent_refuses_a_bad_rate():
    with pytest.raises(size.SizeError):
        size.white_equivalent(45.5e-6, 0)


def test_noise_bandwidth_of_a_first_order_loop():
    frequency = np.logspace(3, 9, 241)
    crossover = 5e6
    loop = crossover / (1j * frequency)
    assert size.noise_bandwidth(frequency, loop) == pytest.approx(math.pi / 2 * crossover, rel=0.01)
    assert size.noise_bandwidth(frequency, 2 * loop) == pytest.approx(math.pi * crossover, rel=0.01)


@pytest.mark.parametrize("frequency, loop, message", [
    (np.logspace(3, 6, 50), 5e6 / (1j * np.logspace(3, 6, 50)), "rolled off"),
    (np.logspace(3, 9, 50)[::-1], 5e6 / (1j * np.logspace(3, 9, 50)[::-1]), "rising"),
    (np.logspace(3, 9, 5), np.array([1, np.nan, 1, 1e-3, 1e-6]), "not finite"),
])
def test_noise_bandwidth_refuses_a_bad_curve(frequency, loop, message):
    with pytest.raises(size.SizeError, match=message):
        size.noise_bandwidth(frequency, loop)


def test_sampled_noise_terms_and_totals():
    terms = size.sampled_noise(4e-12, 300.15, 13e-9, 8e6, 31e-9, 2.8e-6)
    ktc_rms, _ = size.sampled_ktc(4e-12, 300.15)
    assert terms["ktc_rms"] == ktc_rms
    assert terms["ktc_white"] == pytest.approx(math.sqrt(2 * ktc_rms ** 2 / 1e6))
    assert terms["ota_rms"] == pytest.approx(13e-9 * math.sqrt(8e6))
    assert terms["ota_white"] == pytest.approx(math.sqrt(2 * 8e6 / 1e6) * 13e-9)
    white = terms["ktc_white"] ** 2 + terms["ota_white"] ** 2
    assert terms["total_1k"] == pytest.approx(math.sqrt(31e-9 ** 2 - 13e-9 ** 2 + white))
    assert terms["total_integrated"] == pytest.approx(math.sqrt(2.8e-6 ** 2 + (white - 13e-9 ** 2) * 9990))
    assert terms["total_1k"] > 31e-9


def test_noise_floor_read_between_points():
    frequency = np.array([1e5, 1e6, 1e7])
    density = np.array([20e-9, 13e-9, 15e-9])
    assert size.noise_floor(frequency, density) == pytest.approx(13e-9)
    assert size.noise_floor(frequency, density, at=math.sqrt(1e5 * 1e6)) == pytest.approx(math.sqrt(20e-9 * 13e-9))
    with pytest.raises(size.SizeError, match="does not reach"):
        size.noise_floor(frequency[:2] / 100, density[:2])
