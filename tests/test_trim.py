import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from runhush import trim

STEP_HALF = 0.203e-3  # h, half of one code step at the input


def linear_dac(die, sign, h=STEP_HALF, calls=None):
    def measure(code):
        if calls is not None:
            calls.append(code)
        return die + sign * (2 * code - 31) * h
    return measure


DIES_MV = [0.1, 0.5, 1.3, 2.0, 3.7, 5.1, 5.9]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("die_mv", DIES_MV + [-value for value in DIES_MV])
def test_linear_dac_is_always_found(sign, die_mv):
    code, residual, _ = trim.search(linear_dac(die_mv * 1e-3, sign))
    assert abs(residual) <= STEP_HALF * 1.0001
    best = min(range(32), key=lambda c: abs(die_mv * 1e-3 + sign * (2 * c - 31) * STEP_HALF))
    assert code == best


def test_known_code():
    # a die of +1.0 mV with a positive DAC: (2c - 31) h = -1.0 mV gives c = 13.04
    code, residual, _ = trim.search(linear_dac(1.0e-3, 1))
    assert code == 13
    assert residual == pytest.approx(1.0e-3 + (26 - 31) * STEP_HALF)


def test_seven_evaluations():
    calls = []
    trim.search(linear_dac(0.7e-3, -1, calls=calls))
    assert len(set(calls)) <= 7


def test_untrimmed_code_is_measured():
    _, _, seen = trim.search(linear_dac(2.0e-3, 1))
    assert seen[16] == pytest.approx(2.0e-3 + STEP_HALF)


@pytest.mark.parametrize("die_mv", [7.0, -7.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_die_beyond_the_span_is_refused(die_mv, sign):
    with pytest.raises(trim.TrimError, match="outside the trim span"):
        trim.search(linear_dac(die_mv * 1e-3, sign))


@pytest.mark.parametrize("sign", [1, -1])
def test_non_monotonic_dac_is_refused(sign):
    # bit 3 weighs 20 units in place of 8, so code 8 overshoots code 16
    def measure(code):
        units = sum(weight for bit, weight in enumerate([1, 2, 4, 20, 16]) if code >> bit & 1)
        return 0.3e-3 + sign * (2 * units - 31) * STEP_HALF
    with pytest.raises(trim.TrimError, match="against the DAC's sign"):
        trim.search(measure)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "0.1"])
def test_missing_or_non_finite_measurement_is_refused(bad):
    good = linear_dac(1.0e-3, 1)

    def measure(code):
        return bad if code == 8 else good(code)
    with pytest.raises(trim.TrimError, match="code 8"):
        trim.search(measure)


def test_flat_dac_is_refused():
    with pytest.raises(trim.TrimError, match="sign"):
        trim.search(lambda code: 1e-3)


def test_offset_from_log():
    text = "vstart               =  6.012000e-01\nvend                 =  6.020000e-01\n"
    assert trim.offset_from_log(text) == pytest.approx(0.8e-3 / 4)
    swapped = "vstart = 6.020000e-01\nvend = 6.012000e-01\n"
    assert trim.offset_from_log(swapped) == pytest.approx(-0.8e-3 / 4)


@pytest.mark.parametrize("text", ["", "vstart = 0.6\n", "vstart = 0.6\nvend = garbage\n"])
def test_offset_from_broken_log(text):
    assert trim.offset_from_log(text) is None


def test_deck_drives_the_code():
    text = trim.deck("* header", "* cells", 0b10110, 1.8)
    levels = {int(name): float(value) for name, value in re.findall(r"(?m)^vtrim(\d) \S+ 0 (\S+)", text)}
    assert levels == {4: 1.8, 3: 0.0, 2: 1.8, 1: 1.8, 0: 0.0}
    assert ".include" not in trim.top_level().lower()


# DR13: the same seed is the same die under every corner's models

def _threshold_draw(tmp_path, section, seed):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = tmp_path / f"draw_{section}_{seed}.sp"
    deck.write_text(f"""mismatch draw
.option seed={seed}
.lib {library} {section}
vs s 0 1.8
vg g 0 1.0
vd d 0 0.5
xa d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb d g s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
op
print @m.xa.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xb.msky130_fd_pr__pfet_01v8_lvt[vth]
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=300)
    values = [float(value) for value in re.findall(r"\[vth\] = (\S+)", done.stdout)]
    assert len(values) == 2, done.stdout[-2000:]
    return values


@pytest.fixture(scope="module")
def draw(tmp_path_factory):
    folder, cache = tmp_path_factory.mktemp("draws"), {}

    def mismatch(corner, seed):
        if corner not in cache:
            cache[corner] = _threshold_draw(folder, corner, 1)
        key = (corner, seed)
        if key not in cache:
            cache[key] = [a - b for a, b in zip(_threshold_draw(folder, f"{corner}_mm", seed), cache[corner])]
        return cache[key]
    return mismatch


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_same_seed_same_die(draw, corner):
    typical = draw("tt", 7)
    assert all(abs(value) > 0.2e-3 for value in typical)
    assert draw(corner, 7) == pytest.approx(typical, rel=0.01)
    assert not math.isclose(draw("tt", 8)[0], typical[0], rel_tol=0.05)
