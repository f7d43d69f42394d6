"""The bias's outputs with EN high, against the same bias with its power-down switches taken out.

With EN high every switch that opens in power-down is off and every one in series is on. The reference
deletes the first kind and shorts the second, in the very netlist that is simulated (the extraction
when the block is drawn), so the figure is the switches' own off leakage and series drop.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "runhush_bias"
ENABLE = "EN"
RAILS = {"VDD", "VSS"}
OUTPUTS = ("IOTA", "IDAC")
# output nodes held near where the ota's bias diode and the dac's reference diode put them, in V below VDD
HOLD = {"IOTA": 0.9, "IDAC": 0.7}
DECK = "switches.sp"


class SwitchError(Exception):
    pass


def cell_lines(text, cell):
    """The netlist's lines, with the indexes of a subcircuit's .subckt line and of its .ends."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if start is None:
        raise SwitchError(f"no subcircuit {cell} in the netlist")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SwitchError(f"subcircuit {cell} has no .ends")
    return lines, start, end


def transistors(lines, start, end):
    """(line index, drain, gate, source, flavour) of each MOSFET instance in the body."""
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) >= 6 and words[0][0] in "xX" and "fet_" in words[5]:
            flavour = "n" if "nfet" in words[5] else "p" if "pfet" in words[5] else None
            if flavour:
                found.append((index, words[1], words[2], words[3], flavour))
    return found


def complement(devices, enable=ENABLE):
    """The inverter's output: the one net beside the rails that an n and a p device gated by EN both reach."""
    reach = {"n": set(), "p": set()}
    for _, drain, gate, source, flavour in devices:
        if gate == enable:
            reach[flavour] |= {drain, source} - RAILS
    shared = reach["n"] & reach["p"]
    if len(shared) != 1:
        raise SwitchError(f"expected one inverter output driven from {enable}, found {sorted(shared) or 'none'}")
    return shared.pop()


def without_switches(text, cell=CELL, enable=ENABLE):
    """The netlist with the cell renamed CELL_bare and its switches as EN high leaves them: open ones
    deleted, closed ones shorted by a 0 V source."""
    lines, start, end = cell_lines(text, cell)
    devices = transistors(lines, start, end)
    inverse = complement(devices, enable)
    closed = {(enable, "n"), (inverse, "p")}
    opened = {(enable, "p"), (inverse, "n")}
    body = []
    counts = {"deleted": 0, "shorted": 0}
    switched = {index: (drain, gate, source, flavour) for index, drain, gate, source, flavour in devices}
    for index in range(start + 1, end):
        if index in switched:
            drain, gate, source, flavour = switched[index]
            if (gate, flavour) in opened:
                counts["deleted"] += 1
                continue
            if (gate, flavour) in closed:
                counts["shorted"] += 1
                body.append(f"vshort{counts['shorted']} {drain} {source} 0")
                continue
        body.append(lines[index])
    if not counts["deleted"]:
        raise SwitchError(f"no switch of {cell} opens with {enable} low")
    ports = lines[start].split()[2:]
    text = "\n".join([f".subckt {cell}_bare {' '.join(ports)}"] + body + [f".ends {cell}_bare"]) + "\n"
    return text, counts


def deck(header, cells, bare, vdd):
    out = ["* runhush bias outputs with and without the power-down switches", header, cells, bare,
           f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", "vlow low 0 0", f"vhigh high 0 {vdd}"]
    names = []
    for chop in ("low", "high"):
        for kind in ("cell", "bare"):
            tag = f"{kind}_{chop}"
            subckt = CELL if kind == "cell" else f"{CELL}_bare"
            out.append(f"x{tag} {chop} en iota_{tag} idac_{tag} vdd 0 {subckt}")
            for output in OUTPUTS:
                node = f"{output.lower()}_{tag}"
                out.append(f"v{node} {node} 0 {vdd - HOLD[output]:.4f}")
                names.append(node)
    out += [".control", "set num_threads=1", "op"]
    out += [f"print i(v{name})" for name in names]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n", names


def currents(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^i\(v{re.escape(name)}\)\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SwitchError(f"ngspice printed no current for {name}")
        value = float(match.group(1))
        if not math.isfinite(value) or abs(value) < 1e-7:
            raise SwitchError(f"{name}: {value} A is not a running bias")
        values[name] = abs(value)
    return values


def shifts(values):
    """Percent shift of each output from its bare value, for CHOP low and high."""
    out = {}
    for output in OUTPUTS:
        for chop in ("low", "high"):
            cell, bare = values[f"{output.lower()}_cell_{chop}"], values[f"{output.lower()}_bare_{chop}"]
            out[f"{output.lower()}_{chop}"] = 100 * (cell - bare) / bare
    return out


def bench():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if name not in os.environ]
    if missing:
        raise SwitchError(f"run by the sign-off only: {', '.join(missing)} not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"])
    bare, counts = without_switches(cells)
    text, names = deck(header, cells, bare, float(os.environ["SIGNOFF_VDD"]))
    (folder / DECK).write_text(text)
    done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True)
    (folder / "switches.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SwitchError(f"ngspice failed on {folder / DECK} (exit {done.returncode})")
    values = currents(done.stdout, names)
    result = shifts(values)
    print(f"switches_deleted = {counts['deleted']}")
    print(f"switches_shorted = {counts['shorted']}")
    print(f"iota_ua = {values['iota_cell_low'] * 1e6:.6g}")
    for name, value in result.items():
        print(f"{name}_shift_pct = {value:.6g}")
    print(f"bias_switch_shift_pct = {max(abs(value) for value in result.values()):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m runhush.switches", description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="store_true", required=True, help="run as the sign-off's command bench")
    parser.parse_args(argv)
    try:
        bench()
    except SwitchError as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
