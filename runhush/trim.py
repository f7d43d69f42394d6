"""Production offset trim of Runhush.

The macro is reset and integrates VIN = VREF for a few cycles; the drift of VOUT per
cycle, referred to the input, is the offset at that trim code. A binary search from the
MSB finds the code whose offset is nearest zero.
"""

import argparse
import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
BITS = 5
CYCLES = 4
PERIOD = 1e-6
VREF = 0.6
TYPICAL = {"process": "tt", "vdd": 1.8, "temp": 27.0}
SEED_LIMIT = 2**31 - 1
BENCH_ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_RES",
                     "SIGNOFF_CAP", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED")

# corner files of the kit's combined models and their typical counterparts
TYPICAL_FILES = (
    (r"continuous/parameters_fet_[a-z]+\.spice", "continuous/parameters_fet_tt.spice"),
    (r"continuous/parameters_res_[a-z]+\.spice", "continuous/parameters_res_nom.spice"),
    (r"continuous/parameters_cap_[a-z]+\.spice", "continuous/parameters_cap_nom.spice"),
    (r"corners/[a-z]+\.spice", "corners/tt.spice"),
    (r"corners/[a-z]+/specialized_cells\.spice", "corners/tt/specialized_cells.spice"),
    (r"rescap/res_[a-z]+__cap_[a-z]+\.spice", "rescap/res_typical__cap_typical.spice"),
    (r"rescap/res_[a-z]+__cap_[a-z]+__lin\.spice", "rescap/res_typical__cap_typical__lin.spice"),
)
# chopper state in the middle of the first two phase 2s after the release: A (CH high), then B
STATE_PROBES = ("ch_first", "ch_second")
SEED_WARNING = re.compile(r"(?im)^\s*warning\b.*\bseed\b.*$")


class TrimError(Exception):
    pass


def _checked(code, value):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"no finite offset was measured at code {code} (got {value!r})")
    return float(value)


def search(measure):
    """Find the code with the smallest offset. measure(code) gives the offset in volts.

    Returns (code, offset at that code, every measurement by code).
    """
    seen = {}

    def offset(code):
        if code not in seen:
            seen[code] = _checked(code, measure(code))
        return seen[code]

    # sign and step from the two middle codes
    top, below = CODES // 2, CODES // 2 - 1
    change = offset(top) - offset(below)
    if change == 0:
        raise TrimError("codes 15 and 16 give the same offset, so the DAC's sign is unknown")
    sign = 1 if change > 0 else -1
    half_step = abs(change) / 2

    # successive approximation from the MSB
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if sign * offset(trial) <= 0:
            code = trial

    # keep the better neighbour
    candidates = [code, code + 1] if code < CODES - 1 else [code]
    best = min(candidates, key=lambda c: abs(offset(c)))

    # every change of offset must follow the change of code times the sign
    ordered = sorted(seen)
    for low, high in zip(ordered, ordered[1:]):
        if sign * (seen[high] - seen[low]) <= 0:
            raise TrimError(f"the offset moves against the DAC's sign between codes {low} and {high} "
                            f"({seen[low] * 1e3:+.3f} mV, {seen[high] * 1e3:+.3f} mV)")

    if best in (0, CODES - 1) and abs(seen[best]) > half_step:
        raise TrimError(f"the search ends on code {best} with {seen[best] * 1e3:+.3f} mV left, "
                        f"more than half a step ({half_step * 1e3:.3f} mV): the die is outside the trim span")
    return best, seen[best], dict(seen)


# decks

def seed_number(text):
    """A mismatch seed: 0 for none, else one that ngspice takes (it refuses 0, negatives and 2**31 or more)."""
    if not re.fullmatch(r"\d+", str(text).strip()) or int(text) > SEED_LIMIT:
        raise argparse.ArgumentTypeError(f"the seed must be an integer from 0 to {SEED_LIMIT}, not {text!r}")
    return int(text)


def standalone_header(seed):
    """The typical models at 1.8 V and 27 C with the sign-off's own options, for a run outside the sign-off."""
    if not os.environ.get("PDK_ROOT"):
        raise TrimError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise TrimError(f"the kit's model library {library} is missing")
    options = tomllib.loads((ROOT / "signoff/runhush.toml").read_text()).get("spice", {}).get("options")
    if options is None:
        raise TrimError("signoff/runhush.toml gives no [spice] options for the decks")
    section = "tt_mm" if seed else "tt"
    return "\n".join([f".lib {library} {section}", f".option seed={seed or 1} {options}",
                      f".temp {TYPICAL['temp']:g}", f".param vdd={TYPICAL['vdd']:g}", ""])


def typical_header(corner_header):
    """The corner's header with the typical process, resistor and capacitor files at 1.8 V and 27 C.

    Its options, seed and mismatch switch stay, so the search sees the same die under the same
    numerics as the corner's own decks.
    """
    lines = ["* typical models at 1.8 V and 27 C in place of the corner's"]
    swapped, temps, supplies, seeds = set(), 0, 0, 0
    for line in corner_header.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            raise TrimError(f"the corner's header loads a library section ({line.strip()}), so its corner files can't be swapped")
        if keyword == ".include":
            path = words[1].strip("\"'") if len(words) > 1 else ""
            for pattern, typical in TYPICAL_FILES:
                match = re.fullmatch(rf"(.*/libs\.tech/combined/){pattern}", path)
                if match:
                    if pattern in swapped:
                        raise TrimError(f"the corner's header includes a second file in place of {typical}: {path}")
                    swapped.add(pattern)
                    replacement = Path(match[1] + typical)
                    if not replacement.is_file():
                        raise TrimError(f"the typical model file {replacement} is missing")
                    line = f".include {replacement}"
                    break
        elif keyword == ".temp":
            temps += 1
            line = f".temp {TYPICAL['temp']:g}"
        elif re.match(r"(?i)\.param\s+vdd\s*=", line):
            supplies += 1
            line = f".param vdd={TYPICAL['vdd']:g}"
        elif keyword in (".option", ".options") and re.search(r"(?i)\bseed\s*=", line):
            seeds += 1
        lines.append(line)

    missing = [typical for pattern, typical in TYPICAL_FILES if pattern not in swapped]
    if missing:
        raise TrimError(f"the corner's header includes no counterpart of {', '.join(missing)}")
    if (temps, supplies, seeds) != (1, 1, 1):
        raise TrimError(f"the corner's header must set .temp, .param vdd and .option seed once each "
                        f"(found {temps}, {supplies} and {seeds})")
    return "\n".join(lines) + "\n"


def top_level():
    """The top level subcircuit alone; the leaf blocks come from the netlist that is simulated."""
    text = (ROOT / "netlist/runhush.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(header, cells, code, vdd, chop=False):
    bits = [(code >> bit) & 1 for bit in reversed(range(BITS))]
    trim_sources = "\n".join(f"vtrim{4 - index} t{4 - index}s 0 {vdd * bit}\nrtrim{4 - index} t{4 - index}s t{4 - index} 1k"
                             for index, bit in enumerate(bits))
    release = 2.2e-6
    start = 3 * PERIOD - 10e-9
    end = start + CYCLES * PERIOD
    probe = "".join(f"\nmeas tran {name} find v(xdut.ch) at={start + PERIOD * (index + 0.25) + 10e-9:.4g}"
                    for index, name in enumerate(STATE_PROBES))
    return f"""runhush trim evaluation, code {code}
{header}
{cells}
{top_level()}

vdd vdd 0 {vdd}
vref vrefs 0 {VREF}
rref vrefs vref 100
rin vref vin 100
vclk clks 0 pulse(0 {vdd} {PERIOD / 2} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})
rclk clks clk 100
vrst rsts 0 pwl(0 {vdd} {release} {vdd} {release + 2e-9} 0)
rrst rsts rst 100
{trim_sources}
vchop chops 0 {vdd if chop else 0}
rchop chops chop 1k
ven ens 0 {vdd}
ren ens en 1k
xdut vin vref vout clk rst t4 t3 t2 t1 t0 chop en vdd 0 runhush

* rated load, listed after the macro because the kit's capacitor takes random draws and would shift the die
xcl vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.options klu
.control
set num_threads=1
save v(vout){" v(xdut.ch)" if chop else ""}
tran 2n {end + 5e-9} 0 5n
meas tran vstart find v(vout) at={start}
meas tran vend find v(vout) at={end}{probe if chop else ""}
.endc
.end
"""


def run_deck(text, folder, name, cache=None):
    # ngspice takes seed=random and seed=1.5 without a word, and neither draws the die of the sample
    for value in re.findall(r"(?im)^\.options?\b.*?\bseed\s*=\s*(\S+)", text):
        if not re.fullmatch(r"\d+", value) or not 1 <= int(value) <= SEED_LIMIT:
            raise TrimError(f"the deck {name} sets seed={value}, which is not an integer from 1 to {SEED_LIMIT}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    if cache is None:
        output = simulate(path)
    else:
        output = simulate_once(path, cache)
    log.write_text(output)
    check_seed(output, log)
    return output


def simulate(path):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if done.returncode:
        (path.parent / f"{path.stem}.log").write_text(done.stdout + done.stderr)
        raise TrimError(f"ngspice failed on {path} (exit {done.returncode})")
    return done.stdout + done.stderr


def deck_key(path):
    """The deck without its comment lines, with the folder's ngspice settings."""
    body = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("*"))
    settings = path.parent / ".spiceinit"
    body += "\0" + (settings.read_text() if settings.is_file() else "")
    return hashlib.sha256(body.encode()).hexdigest()


def simulate_once(path, cache):
    """Simulate a deck once for every run of a sign-off that holds the same deck.

    The search at typical is the same for a sample at every corner, so the corners' runs
    share its decks: the first to come simulates under a lock, and the others read its output.
    """
    cache.mkdir(parents=True, exist_ok=True)
    key = deck_key(path)
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = cache / f"{key}.log"
        if stored.is_file():
            return stored.read_text()
        output = simulate(path)
        partial = cache / f"{key}.part"
        partial.write_text(output)
        partial.replace(stored)
        return output


def check_seed(text, log):
    """Fail on any seed warning, because the decks of one search may then draw different dies."""
    warning = SEED_WARNING.search(text)
    if warning:
        raise TrimError(f"ngspice warned about the seed in {log}: {warning[0].strip()}")


def check_state(text, vdd, source):
    """Fail unless the first phase 2 after the release runs in state A and the second in state B."""
    values = {}
    for name in STATE_PROBES:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        try:
            values[name] = float(match[1]) if match else math.nan
        except ValueError:
            values[name] = math.nan
    if not (values["ch_first"] > vdd / 2 and values["ch_second"] < vdd / 2):
        raise TrimError(f"{source}: the chopper state is not A in the first phase 2 after the release and B in the second "
                        f"(CH at {values['ch_first']:.3g} V and {values['ch_second']:.3g} V)")


def offset_from_log(text):
    """Offset per cycle at the input from the VOUT drift; None where a measure is missing."""
    values = {}
    for name in ("vstart", "vend"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            return None
        try:
            values[name] = float(match[1])
        except ValueError:
            return None
    return (values["vend"] - values["vstart"]) / CYCLES


class Evaluator:
    def __init__(self, header, cells, vdd, folder, label, chop=False, cache=None):
        self.header, self.cells, self.vdd, self.folder, self.label = header, cells, vdd, Path(folder), label
        self.chop, self.cache = chop, cache

    def __call__(self, code):
        name = f"{self.label}_code{code:02d}"
        log = run_deck(deck(self.header, self.cells, code, self.vdd, self.chop), self.folder, name, self.cache)
        if self.chop:
            check_state(log, self.vdd, name)
        return offset_from_log(log)


def trim(header_search, header_corner, cells, vdd_corner, folder, same_corner, chop=False, cache=None):
    """Search with the typical models, then measure at the run's corner with that code."""
    search_at = Evaluator(header_search, cells, TYPICAL["vdd"], folder, "typical", chop, cache)
    code, found, seen = search(search_at)
    if same_corner:
        residual, untrimmed = found, seen[CODES // 2]
    else:
        at_corner = Evaluator(header_corner, cells, vdd_corner, folder, "corner", chop)
        residual = _checked(code, at_corner(code))
        untrimmed = _checked(CODES // 2, at_corner(CODES // 2))
    return code, residual, untrimmed


def leaf_cells():
    return "\n".join((ROOT / "netlist" / f"runhush_{name}.spice").read_text()
                     for name in ("ota", "integrator", "clkgen", "bias", "trimdac"))


def bench_settings():
    """Header, netlist, supply and folder from the sign-off's environment."""
    missing = [name for name in BENCH_ENVIRONMENT if name not in os.environ]
    if missing:
        raise TrimError(f"--bench runs only under the sign-off (signoff sim or signoff run), and {', '.join(missing)} "
                        f"{'is' if len(missing) == 1 else 'are'} not set; without --bench the trim runs on its own with --seed")
    try:
        if os.environ["SIGNOFF_SEED"]:
            seed_number(os.environ["SIGNOFF_SEED"])
    except argparse.ArgumentTypeError as error:
        raise TrimError(f"SIGNOFF_SEED: {error}") from None
    header_corner = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    same = (os.environ["SIGNOFF_PROCESS"] == TYPICAL["process"] and os.environ["SIGNOFF_RES"] == "typ"
            and os.environ["SIGNOFF_CAP"] == "typ" and vdd == TYPICAL["vdd"]
            and float(os.environ["SIGNOFF_TEMP"]) == TYPICAL["temp"])
    header_search = header_corner if same else typical_header(header_corner)
    return header_search, header_corner, cells, vdd, same, Path(os.environ["SIGNOFF_DIR"])


def shared_decks(folder):
    """Beside the run folders of the bench, so it lives as long as the sign-off run."""
    return Path(folder).resolve().parent / "decks"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="runhush.trim", description="production offset trim")
    parser.add_argument("--bench", action="store_true", help="run under signoff: corner, seed and netlist from SIGNOFF_*")
    parser.add_argument("--seed", type=seed_number, default=0, help=f"mismatch sample, 1 to {SEED_LIMIT} (0: none)")
    parser.add_argument("--chop", action="store_true", help="trim the chopped mode (CHOP high)")
    parser.add_argument("--out", default="build/trim", help="run folder")
    args = parser.parse_args(argv)

    try:
        if args.bench:
            header_search, header_corner, cells, vdd, same, folder = bench_settings()
        else:
            header_search = header_corner = standalone_header(args.seed)
            mode = "chop" if args.chop else ""
            cells, vdd, same, folder = leaf_cells(), TYPICAL["vdd"], True, Path(args.out) / f"{mode}seed{args.seed}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
            os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
        cache = shared_decks(folder) if args.bench else None
        code, residual, untrimmed = trim(header_search, header_corner, cells, vdd, folder, same, args.chop, cache)
    except (TrimError, OSError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"residual_uv = {abs(residual) * 1e6:.2f}")
    print(f"untrimmed_uv = {abs(untrimmed) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
