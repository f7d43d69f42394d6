import math

import pytest

from runhush import chop


def spectrum(density, start=1.0, stop=100e6, per_decade=20):
    decades = math.log10(stop / start)
    frequencies = [start * 10 ** (k / per_decade) for k in range(int(round(decades * per_decade)) + 1)]
    return frequencies, [density(f) for f in frequencies]


def test_a_white_spectrum_folds_to_itself():
    frequencies, densities = spectrum(lambda f: 15e-9)
    assert chop.folded(frequencies, densities, 10.0) == pytest.approx(15e-9, rel=1e-6)


def test_flicker_leaves_the_band():
    # 15 nV/rtHz floor with its corner at 10 kHz, so 474 nV/rtHz at 10 Hz before the chopper
    frequencies, densities = spectrum(lambda f: 15e-9 * math.sqrt(1 + 1e4 / f))
    before = chop.density_at(frequencies, densities, 10.0)
    after = chop.folded(frequencies, densities, 10.0)
    assert before == pytest.approx(474e-9, rel=0.01)
    assert 15e-9 < after < 15.3e-9


def test_the_first_harmonic_carries_eight_over_pi_squared():
    # a density only near 500 kHz shows how much of it the first harmonic brings down
    frequencies, densities = spectrum(lambda f: 1e-6 if 4.9e5 <= f <= 5.1e5 else 1e-12, start=1.0, stop=1e7,
                                      per_decade=2000)
    power = chop.folded(frequencies, densities, 10.0) ** 2
    assert power == pytest.approx(8 / math.pi ** 2 * 1e-12, rel=0.01)


def test_toggle_noise_of_a_1p5_pf_gate():
    rms, density = chop.toggle_noise(1.5e-12, 300.0)
    assert rms * 1e6 == pytest.approx(19.7, abs=0.05)
    assert density == pytest.approx(rms * math.sqrt(2 / 1e6))


def test_folding_refuses_a_frequency_outside_the_band():
    frequencies, densities = spectrum(lambda f: 15e-9)
    with pytest.raises(chop.ChopError):
        chop.folded(frequencies, densities, 300e3)


def test_spectrum_reader_refuses_falling_frequencies(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text("10 1e-8\n5 1e-8\n")
    with pytest.raises(chop.ChopError, match="rising"):
        chop.read_spectrum(path)


def test_spectrum_reader_refuses_text(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text("10 1e-8\n20 nan\n")
    with pytest.raises(chop.ChopError):
        chop.read_spectrum(path)


def test_post_script_prints_the_figures(tmp_path, capsys):
    frequencies, densities = spectrum(lambda f: 15e-9 * math.sqrt(1 + 1e4 / f))
    (tmp_path / chop.SPECTRUM).write_text("".join(f"{f:.9g} {d:.9g}\n" for f, d in zip(frequencies, densities)))
    (tmp_path / chop.GATE).write_text("1.5\n")
    assert chop.main([str(tmp_path), "--temp", "27"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vn_10_nv"]) == pytest.approx(math.hypot(15.05, 27.9), abs=0.3)
    assert (tmp_path / chop.ESTIMATE).is_file()


def test_post_script_fails_without_the_gate_file(tmp_path):
    frequencies, densities = spectrum(lambda f: 15e-9)
    (tmp_path / chop.SPECTRUM).write_text("".join(f"{f:.9g} {d:.9g}\n" for f, d in zip(frequencies, densities)))
    assert chop.main([str(tmp_path), "--temp", "27"]) == 1
