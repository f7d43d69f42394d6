import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from runhush import records, trim
from runhush.size import sampled_ktc
from runhush.trim import top_level

ROOT = Path(__file__).resolve().parent.parent
VREF = 0.6
FULL_SCALE = 1.2
VOUT_MIN, VOUT_MAX = 0.2, 1.4
CS = 4e-12
CODE = 16
CODES = 32
CYCLES = 64
VIN_DIFF = 9.375e-3
RELEASE = 2.2e-6
FIRST_SAMPLE = 2.99e-6
# middle of the first two phase 2s after the release, whose CLK falls are at 3 us and 4 us
STATE_PROBES = (3.25e-6, 4.25e-6)
INTEGRATE_CYCLES = 12
INTEGRATE_STEPS = (0.05, -0.025)
TRIM_CODES = (0, 31)
FIT_ROUNDS = 6
PARALLEL_RUNS = 3
BENCH_ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)")


class ModelError(Exception):
    pass


# figures from logs

def figures(text, names, source):
    """The last value printed under each name, as floats; a missing or non-finite one is an error."""
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{source} prints no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ModelError(f"{source} prints {name} = {found[name]!r}, which is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{source} prints {name} = {found[name]}, which is not finite")
    return values


def leak_sum(gains, gain, offset, start, step, cycles):
    """Sum of (VOUT - VREF)/A(VOUT) over the cycles of a model run from start at a fixed input."""
    parameters = {**gains, "GAIN": gain, "OFFSET": offset, "TRIM_STEP": 0.0,
                  "VOUT_MIN": VOUT_MIN, "VOUT_MAX": VOUT_MAX}
    total, level = 0.0, start
    for _ in range(cycles):
        total += (level - VREF) / records.ota_gain(parameters, level)
        level = records.next_vout(parameters, level, step, CODE)
    return total


def integrator_terms(vp0, vp12, vn0, vn12, gains=None):
    """Gain g, offset step e (V a cycle at VOUT) and reset step from the two integrate runs.

    Each run steps by g*step + e - (g/A)(VOUT - VREF) a cycle for twelve cycles, at +50 mV and then
    at -25 mV. The leak depends on the path, so the fit is repeated on the model's own path; without
    gains the OTA is taken as ideal.
    """
    up, down = INTEGRATE_STEPS
    rise, fall = vp12 - vp0, vn12 - vn0
    cycles = INTEGRATE_CYCLES
    leak_up = leak_down = 0.0
    for _ in range(FIT_ROUNDS if gains else 1):
        gain = (rise - fall) / (cycles * (up - down) - leak_up + leak_down)
        offset = (rise + gain * leak_up) / cycles - gain * up
        if gains:
            leak_up = leak_sum(gains, gain, offset, vp0, up, cycles)
            leak_down = leak_sum(gains, gain, offset, vn0, down, cycles)
    return gain, offset, vp0 - VREF


def code_offset(drift, cycles, start, gain, gains):
    """Offset step e at a code from the drift a cycle of a run at VIN = VREF, less the leak on its path."""
    offset = drift
    for _ in range(FIT_ROUNDS):
        offset = drift + gain * leak_sum(gains, gain, offset, start, 0.0, cycles) / cycles
    return offset


def trim_step(low, high):
    """Change of e per code from the integrator's offset at two codes, (low code, e) and (high code, e)."""
    (code_low, offset_low), (code_high, offset_high) = low, high
    return (offset_high - offset_low) / (code_high - code_low)


def reset_step_per_code(low, high):
    """The follower's change per code from the reset levels at two codes, (low code, VOUT) and (high code, VOUT)."""
    return trim_step(low, high)


def state_offset(vp0, vp1, vp2, gain, gains=None):
    """State offset V from the chopped reads in phase 1 after none, one and two cycles.

    By the model's equations (vp0 + vp2)/2 - vp1 = (2 - g) V + (leak(vp0) - leak(vp1))/2, whatever the
    input and the offset step; without gains the OTA is taken as ideal.
    """
    leaks = 0.0
    if gains:
        parameters = {**gains, "GAIN": gain, "VOUT_MIN": VOUT_MIN, "VOUT_MAX": VOUT_MAX}
        leaks = records.leak(parameters, vp0) - records.leak(parameters, vp1)
    return ((vp0 + vp2) / 2 - vp1 - leaks / 2) / (2 - gain)


def check_state(first, second, vdd):
    """The chopper state must be A (CH high) in the middle of the first phase 2 after the release, and B in the second."""
    if not first > vdd / 2:
        raise ModelError(f"CH is {first:.3f} V in the middle of the first phase 2 after the release, "
                         f"so the chopper is not in state A there")
    if not second < vdd / 2:
        raise ModelError(f"CH is {second:.3f} V in the middle of the second phase 2 after the release, "
                         f"so the chopper is not in state B there")


def follower_step(span):
    """The follower's change per code at the OTA's input, from the dac bench's span (V31 - V0)/2."""
    return 2 * span / (CODES - 1)


def ota_gains(figures_db):
    """The OTA's open-loop gain in V/V at VOUT_MIN, VREF and VOUT_MAX from the ota bench's figures."""
    names = {"OTA_GAIN_LOW": "gain_low_db", "OTA_GAIN_REF": "gain_db", "OTA_GAIN_HIGH": "gain_high_db"}
    return {parameter: 10 ** (figures_db[name] / 20) for parameter, name in names.items()}


def error_pct_fs(vout_model, vout_transistors):
    return 100 * abs(vout_model - vout_transistors) / FULL_SCALE


# decks

def bench_deck(path, header, cells):
    """A sign-off bench deck with its own includes and supply parameter replaced by the run's."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    body = [line for line in lines[1:]
            if not line.lower().startswith(".include") and not re.match(r"(?i)^\.param\s+vdd\s*=", line)]
    return "\n".join([lines[0], header, cells, top_level(), *body]) + "\n"


def macro_deck(header, cells, vdd, cycles=CYCLES, vin_diff=VIN_DIFF, code=CODE, chop=False):
    trim = "\n".join(f"vt{bit} t{bit}s 0 {vdd if (code >> bit) & 1 else 0}\nrt{bit} t{bit}s t{bit} 1k"
                     for bit in reversed(range(5)))
    end = FIRST_SAMPLE + cycles * 1e-6
    saved, probes = "v(out)", ""
    if chop:
        saved += " v(xdut.ch)"
        probes = "".join(f"\nmeas tran {name} find v(xdut.ch) at={time:.4g}"
                         for name, time in zip(("ch_first", "ch_second"), STATE_PROBES))
    return f"""runhush {cycles} cycles from reset at VIN - VREF = {vin_diff * 1e3:g} mV, code {code}{", CHOP high" if chop else ""}
{header}
{cells}
{top_level()}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200
vrst rsts 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 3e-9} 0)
rrst rsts rst 200
vin ins 0 {VREF + vin_diff}
rin ins in 100
vref refs 0 {VREF}
rref refs ref 50
{trim}
vchop chops 0 {vdd if chop else 0}
rchop chops chop 1k
ven ens 0 {vdd}
ren ens en 1k
xdut in ref out clk rst t4 t3 t2 t1 t0 chop en vdd vss runhush

* rated load, listed after the macro like the other benches
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.options klu
.control
set num_threads=1
save {saved}
tran 2n {end + 0.2e-6:.4g} 0 10n
meas tran vout find v(out) at={end:.4g}{probes}
.endc
.end
"""


def simulate_all(decks, folder):
    # the runs are independent, and the long run of the macro alone sets the bench's time
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        pending = {name: pool.submit(simulate, text, folder, name) for name, text in decks.items()}
        return {name: job.result() for name, job in pending.items()}


def simulate(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode:
        raise ModelError(f"ngspice failed on {path} (exit {done.returncode})")
    return output


# the model in Icarus

def model_parameters(gain, offset, step, reset_step, follower, gains):
    return {"GAIN": gain, "OFFSET": offset, "TRIM_STEP": step, "RESET_STEP": reset_step, "FOLLOWER_STEP": follower,
            "VOUT_MIN": VOUT_MIN, "VOUT_MAX": VOUT_MAX, **gains, "NOISE": 0}


def chopped_parameters(gain, offset, step, reset_step, follower, state, gains):
    return {"CHOP": 1, "GAIN_CHOP": gain, "OFFSET_CHOP": offset, "TRIM_STEP_CHOP": step,
            "RESET_STEP_CHOP": reset_step, "FOLLOWER_STEP_CHOP": follower, "STATE_OFFSET_CHOP": state,
            "VOUT_MIN": VOUT_MIN, "VOUT_MAX": VOUT_MAX, **gains, "NOISE": 0}


def run_model(parameters, folder, cycles, vin_diff, code):
    try:
        trace = records.run_model(parameters, folder, "model", VIN_DIFF=vin_diff, CODE=code, CYCLES=cycles)
    except records.RecordError as error:
        raise ModelError(f"the model run failed: {error}") from None
    return trace[-1]


def code_runs(logs, gain, gains):
    """Offset step e and reset level at each trim code, from the runs at VIN = VREF."""
    ends, starts = [], []
    for value in TRIM_CODES:
        log = logs[f"code{value:02d}"]
        drift = trim.offset_from_log(log)
        if drift is None or not math.isfinite(drift):
            raise ModelError(f"the run at code {value} prints no vstart and vend")
        start = figures(log, ["vstart"], f"the run at code {value}")["vstart"]
        ends.append((value, code_offset(drift, trim.CYCLES, start, gain, gains)))
        starts.append((value, start))
    return ends, starts


def compare(header, cells, vdd, temperature, folder, cycles=CYCLES, vin_diff=VIN_DIFF, code=CODE):
    decks = {
        "macro": macro_deck(header, cells, vdd, cycles, vin_diff, code),
        "integrate": bench_deck(ROOT / "bench/integrate.sp", header, cells),
        "ota": bench_deck(ROOT / "bench/ota.sp", header, cells),
        **{f"code{value:02d}": trim.deck(header, cells, value, vdd) for value in TRIM_CODES},
        "dac": bench_deck(ROOT / "bench/dac.sp", header, cells),
        "noise": bench_deck(ROOT / "bench/noise.sp", header, cells),
    }
    logs = simulate_all(decks, folder)

    gains = ota_gains(figures(logs["ota"], ["gain_low_db", "gain_db", "gain_high_db"], "the ota run"))
    runs = figures(logs["integrate"], ["vp0", "vp12", "vn0", "vn12"], "the integrate run")
    gain, offset, reset_step = integrator_terms(runs["vp0"], runs["vp12"], runs["vn0"], runs["vn12"], gains)
    ends, _ = code_runs(logs, gain, gains)
    step = trim_step(*ends)
    follower = follower_step(figures(logs["dac"], ["span_mv"], "the dac run")["span_mv"] * 1e-3)
    density = figures(logs["noise"], ["vn_1k_nv"], "the noise run")["vn_1k_nv"] * 1e-9
    ktc_rms, _ = sampled_ktc(CS, temperature + 273.15)
    vout_transistors = figures(logs["macro"], ["vout"], "the macro run")["vout"]

    parameters = model_parameters(gain, offset, step, reset_step, follower, gains)
    vout_model = run_model(parameters, folder, cycles, vin_diff, code)
    return {
        "gain": gain,
        "offset_step_uv": offset * 1e6,
        "trim_step_uv": step * 1e6,
        "follower_step_uv": follower * 1e6,
        "offset_code0_uv": ends[0][1] * 1e6,
        "offset_code31_uv": ends[1][1] * 1e6,
        "reset_step_mv": reset_step * 1e3,
        "ota_gain_low": gains["OTA_GAIN_LOW"],
        "ota_gain_ref": gains["OTA_GAIN_REF"],
        "ota_gain_high": gains["OTA_GAIN_HIGH"],
        "noise_density_nv": density * 1e9,
        "ktc_uv": ktc_rms * 1e6,
        "vout_min_v": VOUT_MIN,
        "vout_max_v": VOUT_MAX,
        "cycles": cycles,
        "vin_diff_mv": vin_diff * 1e3,
        "code": code,
        "vout_transistors_v": vout_transistors,
        "vout_model_v": vout_model,
        "error_pct_fs": error_pct_fs(vout_model, vout_transistors),
    }


def compare_chopped(header, cells, vdd, folder, cycles=CYCLES, vin_diff=VIN_DIFF, code=CODE):
    decks = {
        "macro": macro_deck(header, cells, vdd, cycles, vin_diff, code, chop=True),
        "chop": bench_deck(ROOT / "bench/chop.sp", header, cells),
        "ota": bench_deck(ROOT / "bench/ota.sp", header, cells),
        **{f"code{value:02d}": trim.deck(header, cells, value, vdd, chop=True) for value in TRIM_CODES},
    }
    logs = simulate_all(decks, folder)

    macro = figures(logs["macro"], ["vout", "ch_first", "ch_second"], "the macro run")
    check_state(macro["ch_first"], macro["ch_second"], vdd)
    runs = figures(logs["chop"], ["vp0", "vp1", "vp2", "vp12", "vn0", "vn12", "state_ok"], "the chop run")
    if runs["state_ok"] != 1:
        raise ModelError("the chop run's chopper state is not A and then B after each release (state_ok = 0)")

    gains = ota_gains(figures(logs["ota"], ["gain_low_db", "gain_db", "gain_high_db"], "the ota run"))
    gain, offset, reset_step = integrator_terms(runs["vp0"], runs["vp12"], runs["vn0"], runs["vn12"], gains)
    state = state_offset(runs["vp0"], runs["vp1"], runs["vp2"], gain, gains)
    ends, starts = code_runs(logs, gain, gains)
    step = trim_step(*ends)
    follower = reset_step_per_code(*starts)

    parameters = chopped_parameters(gain, offset, step, reset_step, follower, state, gains)
    vout_model = run_model(parameters, folder, cycles, vin_diff, code)
    return {
        "gain_chop": gain,
        "offset_step_chop_uv": offset * 1e6,
        "trim_step_chop_uv": step * 1e6,
        "follower_step_chop_uv": follower * 1e6,
        "offset_code0_chop_uv": ends[0][1] * 1e6,
        "offset_code31_chop_uv": ends[1][1] * 1e6,
        "reset_step_chop_mv": reset_step * 1e3,
        "state_offset_chop_uv": state * 1e6,
        "ota_gain_low": gains["OTA_GAIN_LOW"],
        "ota_gain_ref": gains["OTA_GAIN_REF"],
        "ota_gain_high": gains["OTA_GAIN_HIGH"],
        "vout_min_v": VOUT_MIN,
        "vout_max_v": VOUT_MAX,
        "cycles": cycles,
        "vin_diff_mv": vin_diff * 1e3,
        "code": code,
        "ch_first_v": macro["ch_first"],
        "ch_second_v": macro["ch_second"],
        "vout_transistors_v": macro["vout"],
        "vout_model_v": vout_model,
        "error_pct_fs": error_pct_fs(vout_model, macro["vout"]),
    }


def bench_settings():
    missing = [name for name in BENCH_ENVIRONMENT if name not in os.environ]
    if missing:
        raise ModelError(f"--bench runs only under the sign-off (signoff sim or signoff run), and "
                         f"{', '.join(missing)} {'is' if len(missing) == 1 else 'are'} not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return header, cells, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), \
        Path(os.environ["SIGNOFF_DIR"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="runhush.model",
                                     description="the model against the transistors after some cycles from reset")
    parser.add_argument("--bench", action="store_true", required=True,
                        help="run under signoff: corner and netlist from SIGNOFF_*")
    parser.add_argument("--cycles", type=int, default=CYCLES, help=f"cycles from reset (default {CYCLES})")
    parser.add_argument("--vin-mv", type=float, default=VIN_DIFF * 1e3,
                        help=f"VIN - VREF in mV (default {VIN_DIFF * 1e3:g})")
    parser.add_argument("--code", type=int, default=CODE, help=f"trim code (default {CODE})")
    parser.add_argument("--chop", action="store_true",
                        help="CHOP high: the chopped mode's parameters and macro, read after an even count")
    args = parser.parse_args(argv)
    if args.cycles < 1 or not 0 <= args.code < CODES or not math.isfinite(args.vin_mv):
        parser.error("--cycles must be at least 1, --code from 0 to 31 and --vin-mv finite")
    if args.chop and args.cycles % 2:
        parser.error(f"--cycles must be even with --chop, because the chopped macro is read after an even count "
                     f"(got {args.cycles})")
    try:
        header, cells, vdd, temperature, folder = bench_settings()
        if args.chop:
            results = compare_chopped(header, cells, vdd, folder, args.cycles, args.vin_mv * 1e-3, args.code)
        else:
            results = compare(header, cells, vdd, temperature, folder, args.cycles, args.vin_mv * 1e-3, args.code)
    except (ModelError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # noise terms are printed for the record and are off in the comparison
    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
