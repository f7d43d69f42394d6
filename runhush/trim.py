"""Production offset trim of Runhush.

The macro is reset and integrates VIN = VREF for a few cycles; the drift of VOUT per
cycle, referred to the input, is the offset at that trim code. A binary search from the
MSB finds the code whose offset is nearest zero.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
BITS = 5
CYCLES = 4
PERIOD = 1e-6
VREF = 0.6
TYPICAL = {"process": "tt", "vdd": 1.8, "temp": 27.0}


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

def typical_header(seed):
    """Models of the typical corner at 1.8 V and 27 C, with the same mismatch draw as any corner of this seed."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = "tt_mm" if seed else "tt"
    return "\n".join([f".lib {library} {section}", f".option seed={seed or 1}",
                      f".temp {TYPICAL['temp']}", f".param vdd={TYPICAL['vdd']}", ""])


def top_level():
    """The top level subcircuit alone; the leaf blocks come from the netlist that is simulated."""
    text = (ROOT / "netlist/runhush.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(header, cells, code, vdd):
    bits = [(code >> bit) & 1 for bit in reversed(range(BITS))]
    trim_sources = "\n".join(f"vtrim{4 - index} t{4 - index}s 0 {vdd * bit}\nrtrim{4 - index} t{4 - index}s t{4 - index} 1k"
                             for index, bit in enumerate(bits))
    release = 2.2e-6
    start = 3 * PERIOD - 10e-9
    end = start + CYCLES * PERIOD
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
cload vout 0 2p
xdut vin vref vout clk rst t4 t3 t2 t1 t0 vdd 0 runhush

.control
set num_threads=1
save v(vout)
tran 2n {end + 5e-9} 0 5n
meas tran vstart find v(vout) at={start}
meas tran vend find v(vout) at={end}
.endc
.end
"""


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise TrimError(f"ngspice failed on {path} (exit {done.returncode})")
    return done.stdout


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
    def __init__(self, header, cells, vdd, folder, label):
        self.header, self.cells, self.vdd, self.folder, self.label = header, cells, vdd, Path(folder), label

    def __call__(self, code):
        log = run_deck(deck(self.header, self.cells, code, self.vdd), self.folder, f"{self.label}_code{code:02d}")
        return offset_from_log(log)


def trim(header_search, header_corner, cells, vdd_corner, folder, same_corner):
    """Search with the typical models, then measure at the run's corner with that code."""
    search_at = Evaluator(header_search, cells, TYPICAL["vdd"], folder, "typical")
    code, found, seen = search(search_at)
    if same_corner:
        residual, untrimmed = found, seen[CODES // 2]
    else:
        at_corner = Evaluator(header_corner, cells, vdd_corner, folder, "corner")
        residual = _checked(code, at_corner(code))
        untrimmed = _checked(CODES // 2, at_corner(CODES // 2))
    return code, residual, untrimmed


def leaf_cells():
    return "\n".join((ROOT / "netlist" / f"runhush_{name}.spice").read_text()
                     for name in ("ota", "integrator", "clkgen", "bias", "trimdac"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="runhush.trim", description="production offset trim")
    parser.add_argument("--bench", action="store_true", help="run under signoff: corner, seed and netlist from SIGNOFF_*")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample (0: none)")
    parser.add_argument("--out", default="build/trim", help="run folder")
    args = parser.parse_args(argv)

    try:
        if args.bench:
            seed = int(os.environ.get("SIGNOFF_SEED") or 0)
            header_corner = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            vdd = float(os.environ["SIGNOFF_VDD"])
            same = (os.environ["SIGNOFF_PROCESS"] == TYPICAL["process"] and vdd == TYPICAL["vdd"]
                    and float(os.environ["SIGNOFF_TEMP"]) == TYPICAL["temp"])
            folder = Path(os.environ["SIGNOFF_DIR"])
            header_search = header_corner if same else typical_header(seed)
        else:
            seed = args.seed
            header_search = header_corner = typical_header(seed)
            cells, vdd, same, folder = leaf_cells(), TYPICAL["vdd"], True, Path(args.out) / f"seed{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
            os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
        code, residual, untrimmed = trim(header_search, header_corner, cells, vdd, folder, same)
    except (TrimError, KeyError, OSError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"residual_uv = {abs(residual) * 1e6:.2f}")
    print(f"untrimmed_uv = {abs(untrimmed) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
