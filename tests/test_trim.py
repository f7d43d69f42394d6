import os
import re
import subprocess
import sys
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


def test_deck_loads_vout_with_the_kit_capacitor():
    text = trim.deck("* header", "* cells", 16, 1.8)
    assert re.search(r"(?m)^xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=31\.4 l=31\.4$", text)
    assert not re.search(r"(?m)^c\w* vout ", text)



# typical header of a corner run

FIXTURES = Path(__file__).parent / "fixtures"


def fixture_header(name):
    # written with PDK_ROOT=/opt/pdk, so the kit's folder follows this machine's
    text = (FIXTURES / f"header_{name}.spice").read_text()
    return text.replace("/opt/pdk/", f"{os.environ['PDK_ROOT'].rstrip('/')}/")


CORNERS = {"tt": ("tt", "typ", "1.8", "27"), "ss": ("ss", "high", "1.62", "-40"), "ff": ("ff", "low", "1.98", "85")}


def bench_headers(folder, name, temp=None):
    """The search and corner headers that --bench builds from a sign-off header."""
    process, passives, vdd, corner_temp = CORNERS[name.split("_")[0]]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(fixture_header(name))
    (folder / "cells.spice").write_text("* cells\n")
    seed = re.search(r"sample(\d+)$", name)[1]
    environment = {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
                   "SIGNOFF_DIR": folder, "SIGNOFF_PROCESS": process, "SIGNOFF_RES": passives, "SIGNOFF_CAP": passives,
                   "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp or corner_temp, "SIGNOFF_SEED": seed}
    with pytest.MonkeyPatch.context() as patch:
        for key, value in environment.items():
            patch.setenv(key, str(value))
        header_search, header_corner, cells, supply, same, _ = trim.bench_settings()
    assert header_corner == fixture_header(name) and cells == "* cells\n" and supply == float(vdd)
    return header_search, header_corner, same


def test_bench_searches_the_typical_header_at_a_corner(tmp_path):
    header_search, header_corner, same = bench_headers(tmp_path, "ss_sample1")
    assert not same
    assert header_search == trim.typical_header(header_corner)


def test_bench_searches_its_own_header_at_typical(tmp_path):
    header_search, header_corner, same = bench_headers(tmp_path, "tt_sample1")
    assert same and header_search == header_corner
    header_search, header_corner, same = bench_headers(tmp_path, "tt_sample1", temp="-40")
    assert not same and header_search == trim.typical_header(header_corner)


def model_lines(header):
    return [line for line in header.splitlines() if not line.startswith("*")]


def test_typical_header_swaps_the_corner_files():
    corner = fixture_header("ss_sample1")
    typical = trim.typical_header(corner)
    kit = f"{os.environ['PDK_ROOT'].rstrip('/')}/sky130A/libs.tech/combined"
    swapped = {f"{kit}/continuous/parameters_fet_tt.spice", f"{kit}/continuous/parameters_res_nom.spice",
               f"{kit}/continuous/parameters_cap_nom.spice", f"{kit}/corners/tt.spice",
               f"{kit}/corners/tt/specialized_cells.spice", f"{kit}/rescap/res_typical__cap_typical.spice",
               f"{kit}/rescap/res_typical__cap_typical__lin.spice"}
    included = set(re.findall(r"(?m)^\.include (\S+)$", typical))
    assert swapped <= included
    assert not re.search(r"_ss\b|/ss[/.]|high", typical)
    assert ".option seed=1 reltol=1e-4" in typical.splitlines()
    assert ".param MC_MM_SWITCH=1" in typical.splitlines()
    assert re.findall(r"(?m)^\.temp (.*)$", typical) == ["27"]
    assert re.findall(r"(?m)^\.param vdd=(.*)$", typical) == ["1.8"]
    assert len(model_lines(typical)) == len(model_lines(corner))


def test_typical_header_of_the_typical_corner_is_unchanged():
    tt = fixture_header("tt_sample1")
    assert model_lines(trim.typical_header(tt)) == model_lines(tt)


def test_every_corner_gives_the_same_typical_header():
    typical = model_lines(trim.typical_header(fixture_header("tt_sample1")))
    assert model_lines(trim.typical_header(fixture_header("ss_sample1"))) == typical
    assert model_lines(trim.typical_header(fixture_header("ff_sample1"))) == typical
    assert model_lines(trim.typical_header(fixture_header("ss_sample2"))) != typical


def _without(header, word):
    return "\n".join(line for line in header.splitlines() if word not in line) + "\n"


@pytest.mark.parametrize("broken, message", [
    (lambda text: _without(text, "parameters_fet_"), "no counterpart of continuous/parameters_fet_tt"),
    (lambda text: _without(text, "__lin"), "no counterpart of rescap/res_typical__cap_typical__lin"),
    (lambda text: text + ".include " + re.search(r"\S*parameters_fet_ss\.spice", text)[0] + "\n", "second file"),
    (lambda text: _without(text, ".temp"), "found 0, 1 and 1"),
    (lambda text: text + ".temp 85\n", "found 2, 1 and 1"),
    (lambda text: _without(text, ".param vdd"), "found 1, 0 and 1"),
    (lambda text: text.replace("seed=1 ", ""), "found 1, 1 and 0"),
    (lambda text: text.replace("sky130A", "nokit"), "missing"),
    (lambda text: ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss_mm\n" + text, "library section"),
    (lambda text: "", "no counterpart"),
])
def test_broken_corner_header_is_refused(broken, message):
    with pytest.raises(trim.TrimError, match=re.escape(message)):
        trim.typical_header(broken(fixture_header("ss_sample1")))


def test_standalone_header_keeps_the_signoff_options():
    assert ".option seed=7 reltol=1e-4" in trim.standalone_header(7)
    assert re.search(r"(?m)^\.lib \S+ tt_mm$", trim.standalone_header(7))
    assert ".option seed=1 reltol=1e-4" in trim.standalone_header(0)
    assert re.search(r"(?m)^\.lib \S+ tt$", trim.standalone_header(0))


# DR13 and RC3: the bench's two headers draw the same die for one seed

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PAIR = ("xm1_0", "xm2_0")


def _pair_thresholds(folder, header, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    devices = "\n".join(f"{device} d g s w sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58"
                        for device in PAIR)
    probes = " ".join(f"@m.{device}.msky130_fd_pr__pfet_01v8_lvt[vth]" for device in PAIR)
    deck.write_text(f"""pair threshold draw
{header}
vs s 0 1.0
vw w 0 1.8
vg g 0 0.6
vd d 0 0.4
{devices}
.control
op
print {probes}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, stdin=subprocess.DEVNULL)
    trim.check_seed(done.stdout + done.stderr, deck)
    found = dict(re.findall(r"(?m)^@m\.(\w+)\.\S*\[vth\] = (\S+)$", done.stdout))
    assert done.returncode == 0 and sorted(found) == sorted(PAIR), done.stdout[-2000:] + done.stderr[-2000:]
    return [float(found[device]) for device in PAIR]


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("draws")

    def mismatch(header, name):
        nominal = header.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
        assert nominal != header
        drawn, plain = _pair_thresholds(folder, header, name), _pair_thresholds(folder, nominal, f"{name}_nominal")
        return [a - b for a, b in zip(drawn, plain)]

    typical, slow, _ = bench_headers(folder / "slow", "ss_sample1")
    typical_fast, fast, _ = bench_headers(folder / "fast", "ff_sample1")
    other_seed, _, _ = bench_headers(folder / "other", "ss_sample2")
    assert model_lines(typical_fast) == model_lines(typical)
    return {"ss": mismatch(slow, "slow"), "ff": mismatch(fast, "fast"), "typical": mismatch(typical, "typical"),
            "other_seed": mismatch(other_seed, "other_seed")}


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_one_seed_draws_one_die_in_both_headers(draws, corner):
    assert all(abs(value) > 0.2e-3 for value in draws["typical"])
    assert draws[corner] == pytest.approx(draws["typical"], rel=0.01)


def test_another_seed_draws_another_die(draws):
    # seeds 1 and 2 happen to give the first device nearly one shift (4.02 and 4.04 mV), so the pair is compared
    change = max(abs(a - b) for a, b in zip(draws["other_seed"], draws["typical"]))
    assert change > 0.1 * max(map(abs, draws["typical"]))


# RC7: seeds and the sign-off's environment

@pytest.mark.parametrize("text", ["0", "7", "2147483647"])
def test_seed_is_taken(text):
    assert trim.seed_number(text) == int(text)


BAD_SEEDS = ["-1", "seven", "7.5", "", "2147483648"]


@pytest.mark.parametrize("text", BAD_SEEDS)
def test_bad_seed_is_refused(text, tmp_path):
    done = subprocess.run([sys.executable, "-m", "runhush.trim", "--seed", text, "--out", str(tmp_path)],
                          cwd=trim.ROOT, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert done.returncode == 2
    assert "the seed must be an integer from 0 to 2147483647" in done.stderr
    assert not any(tmp_path.iterdir())


def _bench(monkeypatch, capsys, environment):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert trim.main(["--bench"]) == 1
    return capsys.readouterr().err


def test_bench_outside_the_signoff_says_so(monkeypatch, capsys):
    error = _bench(monkeypatch, capsys, {})
    assert "--bench runs only under the sign-off" in error
    assert "SIGNOFF_HEADER" in error and "SIGNOFF_NETLIST" in error and "SIGNOFF_SEED" in error


def test_bench_names_what_is_missing(monkeypatch, capsys):
    error = _bench(monkeypatch, capsys, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"})
    assert "SIGNOFF_DIR" in error and "SIGNOFF_HEADER" not in error


def test_bench_refuses_a_bad_seed(monkeypatch, capsys, tmp_path):
    environment = dict.fromkeys(trim.BENCH_ENVIRONMENT, str(tmp_path / "absent"))
    error = _bench(monkeypatch, capsys, environment | {"SIGNOFF_SEED": "-1"})
    assert "SIGNOFF_SEED: the seed must be an integer" in error


SEED_WARNINGS = {
    "negative": (".option seed=-1", "", "Cannot convert 'option seed=-1' to seed value, skipped!"),
    "zero": (".option seed=0", "", "Cannot convert 'option seed=0' to seed value, skipped!"),
    "too large": (".option seed=2147483648", "", "Cannot convert 'option seed=2147483648'"),
    "twice": (".option seed=7\n.option seed=8", "", "Multiple 'option seed=val|random' found!"),
    "setseed": (".option seed=7", "setseed -3", "Cannot use -3 as seed!"),
}


def _seed_deck(case):
    option, command, _ = SEED_WARNINGS[case]
    return f"seed warning\n{option}\nr1 a 0 1k\nv1 a 0 1\n.control\n{command}\nop\nprint v(a)\n.endc\n.end\n"


@pytest.mark.parametrize("case", SEED_WARNINGS)
def test_seed_warning_in_a_log_fails(case, tmp_path):
    message = SEED_WARNINGS[case][2]
    (tmp_path / "deck.sp").write_text(_seed_deck(case))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert message in log
    with pytest.raises(trim.TrimError, match=re.escape(message)):
        trim.check_seed(log, tmp_path / "deck.log")


@pytest.mark.parametrize("case", ["twice", "setseed"])
def test_run_fails_on_a_seed_warning(case, tmp_path):
    with pytest.raises(trim.TrimError, match=re.escape(SEED_WARNINGS[case][2])):
        trim.run_deck(_seed_deck(case), tmp_path, "deck")
    assert SEED_WARNINGS[case][2] in (tmp_path / "deck.log").read_text()


@pytest.mark.parametrize("value", ["random", "1.5", "-1", "0"])
def test_seed_that_draws_no_sample_is_refused_before_the_run(value, tmp_path):
    text = f"seed\n.option reltol=1e-4 seed={value}\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(trim.TrimError, match=re.escape(f"sets seed={value}, which is not an integer")):
        trim.run_deck(text, tmp_path, "deck")
    assert not (tmp_path / "deck.log").exists()


def test_clean_log_passes(tmp_path):
    text = "no seed warning\n.option seed=7\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    assert re.search(r"(?m)^v\(a\) = 1\.0+e\+00$", trim.run_deck(text, tmp_path, "deck"))


def test_stored_log_with_the_seed_warning_fails():
    # the log of a typical deck at code 16 whose header had seed=-1
    log = Path(__file__).parent / "cases/seed_warning.log"
    text = log.read_text()
    assert trim.offset_from_log(text) is not None
    with pytest.raises(trim.TrimError, match="Cannot convert 'option seed=-1'"):
        trim.check_seed(text, log)
    trim.check_seed("\n".join(line for line in text.splitlines() if "option seed" not in line), log)


def test_a_deck_shared_by_two_runs_is_simulated_once(tmp_path):
    cache = tmp_path / "decks"
    text = ".option seed=7\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    first = trim.run_deck("shared deck\n* tt sample 1\n" + text, tmp_path / "tt", "deck", cache)
    stored = list(cache.glob("*.log"))
    assert len(stored) == 1 and re.search(r"(?m)^v\(a\) = 1\.0+e\+00$", first)

    # the same deck under another corner's comment is read back, not simulated
    stored[0].write_text(first.replace("1.000000e+00", "2.000000e+00"))
    second = trim.run_deck("shared deck\n* ss sample 1\n" + text, tmp_path / "ss", "deck", cache)
    assert "v(a) = 2.000000e+00" in second
    assert (tmp_path / "ss/deck.log").read_text() == second

    # a deck that differs in a line that is not a comment is simulated
    third = trim.run_deck("shared deck\n" + text.replace("1k", "2k"), tmp_path / "ff", "deck", cache)
    assert re.search(r"(?m)^v\(a\) = 1\.0+e\+00$", third) and len(list(cache.glob("*.log"))) == 2
