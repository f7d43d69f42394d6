"""Datasheet records from signoff sim logs: the VIN source impedance and the OTA's gain over the output range."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from runhush import datasheet

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/runhush.limits.toml"
BASE = (100.0, 0.0)
FAILED = "failed"

VALUES = ROOT / "build/signoff/runhush/spec/values.csv"
# ss and ff share one row, so both take the larger of their worst figures
TRIM_ROWS = {"tt": "offset_trimmed_typical", "ss": "offset_trimmed_corners", "ff": "offset_trimmed_corners"}

VOUT_MV = range(200, 1401, 100)
SCALES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
FIGURE = re.compile(r"(\w+)=(\S+)")


class RecordError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 10p, 1k, 2meg or 1.62."""
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise RecordError(f"{text!r} is not a SPICE number")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise RecordError(f"{text!r} is not finite")
    return value


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-30)


@dataclass
class Run:
    corner: str
    point: dict = field(default_factory=dict)
    figures: dict = None
    fault: str = None


def parse_runs(text, bench):
    """Every run of one bench in the output of signoff sim, with its figures or its fault."""
    line_format = re.compile(rf"{re.escape(bench)} (?P<corner>[\w+-]+)(?P<point>(?: [\w.]+=[^\s:]+)*)(?P<mismatch> mismatch)?: (?P<rest>.*)")
    runs = []
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        match = line_format.fullmatch(line.strip())
        if not match:
            raise RecordError(f"unreadable line of the {bench} bench: {line!r}")
        if match["mismatch"]:
            raise RecordError(f"a mismatch run of the {bench} bench, which these records never ask for: {line!r}")
        point = {}
        for word in match["point"].split():
            name, value = word.split("=", 1)
            point[name] = spice_number(value)
        runs.append(Run(match["corner"], point, *figures_or_fault(match["rest"])))
    return runs


def figures_or_fault(rest):
    items = rest.split(", ")
    pairs = [FIGURE.fullmatch(item) for item in items]
    if not all(pairs):
        return None, rest
    figures, empty = {}, []
    for pair in pairs:
        try:
            value = float(pair[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            empty.append(pair[1])
        figures[pair[1]] = value
    if empty:
        return None, f"no finite value for {', '.join(empty)}"
    return figures, None


def find_run(runs, corner, **point):
    """The one run at this corner and point; a parameter given as None must be absent or zero."""
    found = []
    for run in runs:
        if run.corner != corner:
            continue
        if all(same(run.point.get(name, 0.0), value or 0.0) for name, value in point.items()):
            found.append(run)
    if len(found) > 1:
        raise RecordError(f"{len(found)} runs at {corner} {point}, where one was expected")
    return found[0] if found else None


def read_log(path, bench):
    """Runs of a log, or None where the log is missing."""
    path = Path(path)
    if not path.is_file():
        return None
    return parse_runs(path.read_text(errors="replace"), bench)


def trim_room(limits_path=LIMITS, values_path=VALUES):
    """Room under each corner's trimmed-offset limit, limit less the worst figure of the sign-off run."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(limits_path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"the limits file {limits_path} can't be read: {error}") from None
    try:
        values = datasheet.read_values(values_path)
    except datasheet.DatasheetError as error:
        raise RecordError(f"the sign-off figures can't be read: {error}") from None
    room = {}
    for corner, name in TRIM_ROWS.items():
        if name not in rows or "max" not in rows[name]:
            raise RecordError(f"the limits file {limits_path} has no row {name} with a max")
        if not values.get(name):
            raise RecordError(f"{values_path} gives no figure of {name}")
        limit = float(rows[name]["max"])
        worst = max(figure.value for figure in values[name])
        room[corner] = (name, limit, worst, limit - worst)
    return room


@dataclass
class Point:
    corner: str
    rsource: float
    csource: float
    offset_uv: float = None
    shift_uv: float = None
    fault: str = None
    current_na: float = None


def offset_of(run, where):
    if run is None:
        return None, f"no result for {where} in the log"
    if run.fault:
        return None, run.fault
    if "offset_uv" not in run.figures:
        return None, f"no offset_uv at {where}"
    return run.figures["offset_uv"], None


def measured(point, run, where):
    point.offset_uv, point.fault = offset_of(run, where)
    if point.offset_uv is not None:
        point.current_na = run.figures.get("input_current_na")


def impedance_points(runs_by_corner, corners, resistances, capacitances):
    """Offset and shift at every point of the grid, with a fault wherever either is missing."""
    if not any(same(r, BASE[0]) for r in resistances) or not any(same(c, BASE[1]) for c in capacitances):
        raise RecordError("the grid must hold the trim's own source, 100 Ohm with no capacitor")
    points = []
    for corner in corners:
        runs = runs_by_corner.get(corner)
        base, base_fault = (None, f"no log for {corner}") if runs is None else \
            offset_of(find_run(runs, corner, rsource=BASE[0], csource=BASE[1], settle=None), f"{corner} 100 Ohm, no capacitor")
        for c in capacitances:
            for r in resistances:
                point = Point(corner, r, c)
                if runs is None:
                    point.fault = f"no log for {corner}"
                else:
                    measured(point, find_run(runs, corner, rsource=r, csource=c, settle=None), f"{corner} {r:g} Ohm {c:g} F")
                if point.offset_uv is not None:
                    if base is None:
                        point.fault = f"no shift without the offset at 100 Ohm: {base_fault}"
                    else:
                        point.shift_uv = point.offset_uv - base
                points.append(point)
    return points


def settled_points(runs, corners, rsource, csource, settle, bases):
    points = []
    for corner in corners:
        point = Point(corner, rsource, csource)
        where = f"{corner} {rsource:g} Ohm {csource:g} F after {settle} cycles"
        if runs is None:
            point.fault = f"no log for {where}"
        else:
            measured(point, find_run(runs, corner, rsource=rsource, csource=csource, settle=settle), where)
        if point.offset_uv is not None:
            if bases.get(corner) is None:
                point.fault = f"no shift without the offset at 100 Ohm at {corner}"
            else:
                point.shift_uv = point.offset_uv - bases[corner]
        points.append(point)
    return points


def holds(point, room):
    return point.shift_uv is not None and abs(point.shift_uv) <= room[point.corner][3]


def region(points, settled, room, resistances, capacitances):
    """For each capacitance, the largest resistance below which every point holds at every corner (None: none)."""
    good = {}
    for point in points + settled:
        key = (round(point.rsource, 6), round(point.csource, 18))
        good[key] = good.get(key, True) and holds(point, room)
    largest = {}
    for c in capacitances:
        largest[c] = None
        for r in sorted(resistances):
            if not good.get((round(r, 6), round(c, 18)), False):
                break
            largest[c] = r
    return largest


def least_capacitance_for_all(largest, resistances):
    """The smallest capacitance from which every larger one holds over the whole grid of resistances."""
    top = max(resistances)
    answer = None
    for c in sorted(largest, reverse=True):
        if largest[c] is None or not same(largest[c], top):
            break
        answer = c
    return answer


def ohms(value):
    for scale, suffix in ((1e6, " MOhm"), (1e3, " kOhm")):
        if value >= scale:
            return f"{value / scale:g}{suffix}"
    return f"{value:g} Ohm"


def farads(value):
    if value == 0:
        return "none"
    for scale, suffix in ((1e-9, " nF"), (1e-12, " pF"), (1e-15, " fF")):
        if value >= scale * 0.999:
            return f"{value / scale:g}{suffix}"
    return f"{value:g} F"


def number(value):
    return FAILED if value is None else f"{value:.2f}"


def current(point):
    return FAILED if point.current_na is None else f"{point.current_na:+.2f}"


def signed(value):
    return FAILED if value is None else f"{value:+.1f}"


def reach(r, resistances):
    return f"up to {ohms(r)}" if r is not None else f"at no source resistance of the grid, not even {ohms(min(resistances))}"


def region_sentences(largest, resistances):
    capacitances = list(largest)
    if len(set(largest.values())) == 1:
        r = largest[capacitances[0]]
        return [f"The trimmed offset holds at every corner for a source resistance {reach(r, resistances)}, with any "
                f"capacitance from {farads(min(capacitances))} to {farads(max(capacitances))}."]
    lines = ["The trimmed offset holds at every corner for these sources:", ""]
    for c, r in largest.items():
        capacitor = "with no capacitor" if c == 0 else f"with {farads(c)}"
        lines.append(f"- {capacitor}, a source resistance {reach(r, resistances)}")
    least = least_capacitance_for_all(largest, resistances)
    if least is not None:
        lines.append(f"- any source resistance up to {ohms(max(resistances))} with a capacitance of {farads(least)} or more")
    return lines


def impedance_command(resistances_text, capacitances_text):
    return (f"signoff sim bench/records.toml source --corner C --at rsource={resistances_text} "
            f"--at csource={capacitances_text} --out build/records/source/C -j 3")


def settled_command(corners, rsource, csource, settle):
    return (f"signoff sim bench/records.toml source --corner {','.join(corners)} --at rsource={rsource} "
            f"--at csource={csource} --at settle={settle} --out build/records/source/settled_{rsource}_{csource} -j 3")


def impedance_csv(points, command, corners):
    lines = [f"# generated by make source-records from {command}, C = {', '.join(corners)}",
             "corner,rsource_ohm,csource_f,offset_uv,shift_uv"]
    for point in points:
        lines.append(f"{point.corner},{point.rsource:g},{point.csource:g},{number(point.offset_uv)},{number(point.shift_uv)}")
    return "\n".join(lines) + "\n"


def cell(point, room):
    if point.shift_uv is None:
        return FAILED
    return signed(point.shift_uv) + ("" if holds(point, room) else " (out)")


def netlist():
    """The blocks that bench/records.toml simulates from their extractions, as its configuration gives them now."""
    return datasheet.describe(datasheet.extracted_cells(datasheet.load_configuration(ROOT / "bench/records.toml")))


def impedance_markdown(points, settled, settled_runs, room, resistances, capacitances, corners, command):
    largest = region(points, [p for group in settled for p in group], room, resistances, capacitances)
    out = ["# VIN source impedance", "",
           "Generated by `make source-records`, which runs the commands below and `python3 -m runhush.source impedance`.", "",
           "The top-plate switch of Cs opens at the end of every phase 1, and its channel charge divides between Cs and the "
           "VIN source according to the impedances on each side at that instant. Production trim measures the offset with VIN "
           "tied to VREF through 100 Ohm and no capacitance, so a source of another resistance or capacitance moves the "
           "offset that the trim leaves. The circuit is unchanged, and the source for which the trimmed offset holds is "
           "given below.", "",
           "## Runs", "",
           f"Every figure comes from bench/source.sp on transistors, on the {netlist()}, at trim code 16 with no "
           "mismatch, from", "",
           f"    {command}", "",
           f"at C = {', '.join(corners)}. VIN is held at VREF through rsource, and csource is an ideal capacitor from VIN "
           "to VSS that stands for the off-chip sensor. The offset is the drift of VOUT a cycle over the four cycles after "
           "the reset is released, as in production trim, referred to the input with the gain taken as 1. The deck sets "
           "reltol to 1e-5. At the sign-off's 1e-4 the offset read up to 33 uV away from its value at 1e-5, while 1e-6 "
           "moved it by less than 0.2 uV (`signoff sim bench/records.toml source --corner tt --at rsource=100,10k,100k "
           "--at csource=0` with each reltol in the deck).", "",
           "## Rule", "",
           "The shift is the offset at (rsource, csource) less the offset at 100 Ohm with no capacitor, at the same corner. "
           "The trimmed offset holds at a point where the shift, of either sign, is no larger than the room that the "
           "sign-off's worst trimmed offset leaves under its limit, at every corner.", "",
           "| Corner | Row | Limit (uV) | Worst trimmed offset (uV) | Room (uV) |", "|---|---|---|---|---|"]
    for corner in corners:
        name, limit, worst, left = room[corner]
        out.append(f"| {corner} | {name} | {limit:g} | {worst:g} | {left:.1f} |")
    out += ["", "The worst figures are read from the values.csv of the sign-off run of signoff/runhush.toml, over its eight "
            "mismatch samples. ss and ff share one row, so both are given the larger of their worst figures.", "",
            "## Shifts", "",
            "Shift in uV a cycle at the input. A point marked (out) moves the trimmed offset past its limit.", ""]
    for corner in corners:
        base = next((p for p in points if p.corner == corner and same(p.rsource, BASE[0]) and same(p.csource, BASE[1])), None)
        out += [f"### {corner}", "",
                f"Offset at 100 Ohm with no capacitor: {number(base.offset_uv) if base else FAILED} uV a cycle.", "",
                "| rsource | " + " | ".join(f"csource {farads(c)}" for c in capacitances) + " |",
                "|---|" + "---|" * len(capacitances)]
        for r in resistances:
            row = [cell(next(p for p in points if p.corner == corner and same(p.rsource, r) and same(p.csource, c)), room)
                   for c in capacitances]
            out.append(f"| {ohms(r)} | " + " | ".join(row) + " |")
        out.append("")
    if settled_runs:
        out += ["## Settled input", "",
                "A source with a long time constant reaches its own level only after many cycles, because the macro draws "
                "an average current at VIN that the source resistance turns into a voltage. The points below were run again "
                "with settle cycles before the four that are measured, about five time constants of csource and Cs "
                "charged through rsource in parallel with the 250 kOhm that Cs presents at 1 MHz, by", ""]
        for rsource_text, csource_text, settle in settled_runs:
            out.append(f"    {settled_command(corners, rsource_text, csource_text, settle)}")
        out += ["", "| Corner | rsource | csource | Settle cycles | Shift after four cycles (uV) | Shift after settling (uV) "
                "| Mean VIN current after settling (nA) |", "|---|---|---|---|---|---|---|"]
        for (rsource_text, csource_text, settle), group in zip(settled_runs, settled):
            for point in group:
                short = next(p for p in points if p.corner == point.corner and same(p.rsource, point.rsource)
                             and same(p.csource, point.csource))
                out.append(f"| {point.corner} | {ohms(point.rsource)} | {farads(point.csource)} | {settle} | "
                           f"{cell(short, room)} | {cell(point, room)} | {current(point)} |")
        out.append("")
    out += ["## Region", ""] + region_sentences(largest, resistances) + [
        "", "The region counts the settled runs, and ends at the first point out as the resistance rises, even where a "
        "larger resistance holds again.", ""]
    failures = [p for p in points + [p for group in settled for p in group] if p.shift_uv is None]
    if failures:
        out += ["## Failed runs", "", "| Corner | rsource | csource | Fault |", "|---|---|---|---|"]
        for point in failures:
            out.append(f"| {point.corner} | {ohms(point.rsource)} | {farads(point.csource)} | {point.fault} |")
        out.append("")
    return "\n".join(out)


def settled_list(text):
    runs = []
    for word in text.split():
        parts = word.split(":")
        if len(parts) != 3 or not parts[2].isdigit():
            raise RecordError(f"a settled point is rsource:csource:cycles, not {word!r}")
        spice_number(parts[0]), spice_number(parts[1])
        runs.append((parts[0], parts[1], int(parts[2])))
    return runs


def impedance(args):
    corners = args.corners.split()
    resistances = [spice_number(word) for word in args.rsource.split(",")]
    capacitances = [spice_number(word) for word in args.csource.split(",")]
    logs = Path(args.logs)
    runs_by_corner = {corner: read_log(logs / f"{corner}.log", "source") for corner in corners}
    points = impedance_points(runs_by_corner, corners, resistances, capacitances)
    bases = {p.corner: p.offset_uv for p in points if same(p.rsource, BASE[0]) and same(p.csource, BASE[1])}

    settled_runs = settled_list(args.settled)
    settled = []
    for rsource_text, csource_text, settle in settled_runs:
        runs = read_log(logs / f"settled_{rsource_text}_{csource_text}.log", "source")
        settled.append(settled_points(runs, corners, spice_number(rsource_text), spice_number(csource_text), settle, bases))

    room = trim_room(args.limits, args.values)
    command = impedance_command(args.rsource, args.csource)
    Path(args.csv).write_text(impedance_csv(points, command, corners))
    Path(args.md).write_text(impedance_markdown(points, settled, settled_runs, room, resistances, capacitances, corners, command))
    return [p for p in points + [p for group in settled for p in group] if p.shift_uv is None]


def gain_rows(runs_by_corner, corners, temperatures, supplies):
    """Gain at every VOUT of every point, None where the run or the figure is missing."""
    rows = []
    for corner in corners:
        runs = runs_by_corner.get(corner)
        for temperature in temperatures:
            for supply in supplies:
                run = None if runs is None else find_run(runs, corner, temp=temperature, vdd=supply)
                for vout in VOUT_MV:
                    gain = None
                    if run is not None and run.figures is not None:
                        gain = run.figures.get(f"gain_{vout}_db")
                    rows.append((corner, temperature, supply, vout / 1000, gain))
    return rows


def gain_csv(rows, command, corners):
    lines = [f"# generated by make ota-range from {command}, C = {', '.join(corners)}", "corner,temp,vdd,vout_v,gain_db"]
    for corner, temperature, supply, vout, gain in rows:
        lines.append(f"{corner},{temperature:g},{supply:g},{vout:.1f},{FAILED if gain is None else f'{gain:.3f}'}")
    return "\n".join(lines) + "\n"


def gain_range(args):
    corners = args.corners.split()
    temperatures = [spice_number(word) for word in args.temp.split(",")]
    supplies = [spice_number(word) for word in args.vdd.split(",")]
    runs_by_corner = {corner: read_log(Path(args.logs) / f"{corner}.log", "ota_range") for corner in corners}
    rows = gain_rows(runs_by_corner, corners, temperatures, supplies)
    command = (f"signoff sim bench/records.toml ota_range --corner C --at temp={args.temp} --at vdd={args.vdd} "
               f"--out build/records/ota_range/C -j 3")
    Path(args.csv).write_text(gain_csv(rows, command, corners))
    return [row for row in rows if row[4] is None]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="runhush.source", description="datasheet records from signoff sim logs")
    commands = parser.add_subparsers(dest="command", required=True)
    source = commands.add_parser("impedance", help="offset shift against the VIN source")
    source.add_argument("--corners", required=True, help="corners, separated by spaces")
    source.add_argument("--rsource", required=True, help="source resistances, separated by commas")
    source.add_argument("--csource", required=True, help="source capacitances, separated by commas")
    source.add_argument("--settled", default="", help="rsource:csource:cycles points, separated by spaces")
    source.add_argument("--logs", required=True, help="folder of the signoff sim logs")
    source.add_argument("--limits", default=str(LIMITS))
    source.add_argument("--values", default=str(VALUES), help="values.csv of the sign-off run that gives the trimmed offsets")
    source.add_argument("--csv", required=True)
    source.add_argument("--md", required=True)
    gain = commands.add_parser("gain-range", help="OTA gain over the output range")
    gain.add_argument("--corners", required=True)
    gain.add_argument("--temp", required=True)
    gain.add_argument("--vdd", required=True)
    gain.add_argument("--logs", required=True)
    gain.add_argument("--csv", required=True)
    args = parser.parse_args(argv)

    try:
        failures = impedance(args) if args.command == "impedance" else gain_range(args)
    except (RecordError, OSError) as error:
        print(f"runhush.source: error: {error}", file=sys.stderr)
        return 2
    if failures:
        print(f"runhush.source: {len(failures)} points failed and are written as '{FAILED}'", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
