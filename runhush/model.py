import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from runhush import records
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
INTEGRATE_CYCLES = 12
INTEGRATE_STEPS = (0.05, -0.025)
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


def integrator_terms(vp0, vp12, vn0, vn12):
    """Gain g, offset step e (V a cycle at VOUT) and reset step from the two integrate runs.

    Each run steps by g*step + e a cycle for twelve cycles, at +50 mV and then at -25 mV.
    """
    up, down = INTEGRATE_STEPS
    rise, fall = vp12 - vp0, vn12 - vn0
    gain = (rise - fall) / (INTEGRATE_CYCLES * (up - down))
    offset = (fall * up - rise * down) / (INTEGRATE_CYCLES * (up - down))
    return gain, offset, vp0 - VREF


def trim_step(gain, span):
    """Change of e per code: the follower's span (V31 - V0)/2 covers 31 codes each way."""
    return gain * 2 * span / (CODES - 1)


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


def macro_deck(header, cells, vdd):
    trim = "\n".join(f"vt{bit} t{bit}s 0 {vdd if (CODE >> bit) & 1 else 0}\nrt{bit} t{bit}s t{bit} 1k"
                     for bit in reversed(range(5)))
    end = FIRST_SAMPLE + CYCLES * 1e-6
    return f"""runhush {CYCLES} cycles from reset at VIN - VREF = {VIN_DIFF * 1e3:g} mV
{header}
{cells}
{top_level()}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
rclk clks clk 200
vrst rsts 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 3e-9} 0)
rrst rsts rst 200
vin ins 0 {VREF + VIN_DIFF}
rin ins in 100
vref refs 0 {VREF}
rref refs ref 50
{trim}
xdut in ref out clk rst t4 t3 t2 t1 t0 vdd vss runhush

* rated load, listed after the macro like the other benches
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.control
set num_threads=1
save v(out)
tran 2n {end + 0.2e-6:.4g} 0 10n
meas tran vout find v(out) at={end:.4g}
.endc
.end
"""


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

def model_parameters(gain, offset, step, reset_step):
    return {"GAIN": gain, "OFFSET": offset, "TRIM_STEP": step, "RESET_STEP": reset_step,
            "VOUT_MIN": VOUT_MIN, "VOUT_MAX": VOUT_MAX, "NOISE": 0}


def run_model(parameters, folder):
    try:
        trace = records.run_model(parameters, folder, "model", VIN_DIFF=VIN_DIFF, CODE=CODE, CYCLES=CYCLES)
    except records.RecordError as error:
        raise ModelError(f"the model run failed: {error}") from None
    return trace[-1]


def compare(header, cells, vdd, temperature, folder):
    # the four runs are independent, and the 64-cycle run alone sets the bench's time
    decks = {
        "macro": macro_deck(header, cells, vdd),
        "integrate": bench_deck(ROOT / "bench/integrate.sp", header, cells),
        "dac": bench_deck(ROOT / "bench/dac.sp", header, cells),
        "noise": bench_deck(ROOT / "bench/noise.sp", header, cells),
    }
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        pending = {name: pool.submit(simulate, text, folder, name) for name, text in decks.items()}
        logs = {name: job.result() for name, job in pending.items()}

    runs = figures(logs["integrate"], ["vp0", "vp12", "vn0", "vn12"], "the integrate run")
    gain, offset, reset_step = integrator_terms(runs["vp0"], runs["vp12"], runs["vn0"], runs["vn12"])
    step = trim_step(gain, figures(logs["dac"], ["span_mv"], "the dac run")["span_mv"] * 1e-3)
    density = figures(logs["noise"], ["vn_1k_nv"], "the noise run")["vn_1k_nv"] * 1e-9
    ktc_rms, _ = sampled_ktc(CS, temperature + 273.15)
    vout_transistors = figures(logs["macro"], ["vout"], "the macro run")["vout"]

    vout_model = run_model(model_parameters(gain, offset, step, reset_step), folder)
    return {
        "gain": gain,
        "offset_step_uv": offset * 1e6,
        "trim_step_uv": step * 1e6,
        "reset_step_mv": reset_step * 1e3,
        "noise_density_nv": density * 1e9,
        "ktc_uv": ktc_rms * 1e6,
        "vout_min_v": VOUT_MIN,
        "vout_max_v": VOUT_MAX,
        "vout_transistors_v": vout_transistors,
        "vout_model_v": vout_model,
        "error_pct_fs": error_pct_fs(vout_model, vout_transistors),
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
                                     description="the model against the transistors after 64 cycles")
    parser.add_argument("--bench", action="store_true", required=True,
                        help="run under signoff: corner and netlist from SIGNOFF_*")
    parser.parse_args(argv)
    try:
        header, cells, vdd, temperature, folder = bench_settings()
        results = compare(header, cells, vdd, temperature, folder)
    except (ModelError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # noise terms are printed for the record and are off in the comparison
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
