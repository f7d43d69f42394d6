import argparse
import cmath
import csv
import json
import math
import os
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

from runhush import curves, size

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "make datasheet (python3 -m runhush.datasheet)"
MACRO = "runhush"
OTA = "runhush_ota"
BLOCKS = {"runhush_ota": "OTA", "runhush_integrator": "integrator", "runhush_trimdac": "trim DAC",
          "runhush_bias": "bias", "runhush_clkgen": "clock generator"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCE_HEADER = ["corner", "rsource_ohm", "csource_f", "offset_uv", "shift_uv"]
GAIN_RANGE_HEADER = ["corner", "temp", "vdd", "vout_v", "gain_db"]
FAILED = "failed"
SOURCE_RESULTS = ("offset_uv", "shift_uv")
TRIM_FIELDS = {"code": int, "residual_uv": float, "untrimmed_uv": float}
SETTLE_BAND_V = 0.2e-3
CHOP_NOISE_FIGURES = ("cg_pf", "toggle_uv", "vn_toggle_nv", "vn_folded_10_nv", "vn_unchopped_10_nv", "vn_10_nv",
                      "vn_folded_1k_nv", "vn_unchopped_1k_nv", "vn_1k_nv")

Figure = namedtuple("Figure", "where value unit netlist")
Row = namedtuple("Row", "name figure minimum maximum unit about stretch own")
Corner = namedtuple("Corner", "name temp vdd")


class DatasheetError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    return path.read_text()


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


# configurations and limits

def load_configuration(path):
    """A configuration with every file it includes, in include order; returns (path, table) pairs."""
    path = Path(path)
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = table.get("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += load_configuration(ROOT / name)
    return tables + [(path, table)]


def rows_of(tables, own_file):
    rows = []
    for path, table in tables:
        for spec in table.get("spec", []):
            for key in ("name", "figure"):
                if key not in spec:
                    raise DatasheetError(f"{path}: a [[spec]] row has no {key}")
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("about", spec["name"]), bool(spec.get("stretch")), Path(path) == Path(own_file)))
    if not rows:
        raise DatasheetError(f"{own_file}: no [[spec]] row")
    return rows


def corners_of(tables):
    corners = {}
    for _, table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = Corner(corner["name"], float(corner["temp"]), float(corner["vdd"]))
    if not corners:
        raise DatasheetError("the limits name no corner")
    return corners


def faults_of(tables):
    return [(path, fault) for path, table in tables for fault in table.get("fault", [])]


def extracted_cells(tables):
    return {cell["name"] for _, table in tables for cell in table.get("cell", []) if cell.get("layout")}


# sign-off results

def read_values(path):
    """values.csv of a sign-off run: row name -> list of Figure."""
    lines = read_text(path).splitlines()
    records = list(csv.reader(lines))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(records[1:], 2):
        # a row without a unit (a 0/1 figure) leaves the unit field empty
        if len(fields) != len(VALUES_HEADER) or not all(field for index, field in enumerate(fields) if index != 3):
            raise DatasheetError(f"{path}:{line_number}: garbled line {lines[line_number - 1]!r}")
        name, where, value, unit, netlist = fields
        values.setdefault(name, []).append(Figure(where, number(value, f"{path}:{line_number}"), unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def worst(row, figures):
    """The worst figure of a row: the least for a min row, else the greatest (a reported row too)."""
    if not figures:
        raise DatasheetError(f"row {row.name} has no figure")
    if row.minimum is not None:
        return min(figures, key=lambda figure: figure.value)
    return max(figures, key=lambda figure: figure.value)


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "checks", "version"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key} section")
    for check in ("spec", "faults"):
        section = report["checks"].get(check)
        if not isinstance(section, dict) or "items" not in section or "status" not in section:
            raise DatasheetError(f"{path}: no {check} check")
    return report


def verdict_line(report):
    unmet = []
    for name, check in report["checks"].items():
        if check.get("status") in ("open", "fail"):
            unmet += [f"{name}:{item['name']}" for item in check.get("items", []) if item.get("status") != "pass"]
    line = f"SIGNOFF {report['verdict']}"
    if unmet:
        line += f" ({', '.join(unmet)} {'open' if report['verdict'] == 'OPEN' else 'failed'})"
    return line


def row_status(report, row):
    """met, missed, measured or not measured, from the spec check's items and its notes on stretch rows."""
    spec = report["checks"]["spec"]
    for item in spec["items"]:
        if item.get("name") == row.name:
            if item.get("status") == "pass":
                return "met"
            return "not measured" if "pending" in item else "missed"
    for note in spec.get("notes", []):
        match = re.match(rf"stretch row {re.escape(row.name)}, (not measured|met|missed|measured)\b", note)
        if match:
            return match[1]
    raise DatasheetError(f"the sign-off report has no result for row {row.name}")


def read_pending(path):
    pending = {}
    for line in read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe(extracted):
    """Which blocks a netlist takes from their extracted layouts and which from their schematics."""
    drawn = [BLOCKS[cell] for cell in BLOCKS if cell in extracted]
    rest = [BLOCKS[cell] for cell in BLOCKS if cell not in extracted]
    if not drawn:
        return "schematic blocks"
    text = f"extracted {listed(drawn)}"
    return text + (f", schematic {listed(rest)}" if rest else "")


def netlist_label(figures, row, extracted, report):
    kinds = {figure.netlist for figure in figures}
    if not kinds <= {"schematic", "configured", "layout"} or len(kinds) != 1:
        raise DatasheetError(f"row {row.name}: netlist {', '.join(sorted(kinds))} is not one of schematic, configured, layout")
    if not extracted:
        raise DatasheetError("the configuration gives no block a layout, so its rows are not on an extraction")
    if kinds == {"layout"}:
        return f"extracted {listed(BLOCKS[cell] for cell in BLOCKS if cell in extracted)}"
    for note in report["checks"]["spec"].get("notes", []):
        cells, _, rest = note.partition(":")
        named = set(re.split(r",\s*", cells))
        if rest.strip().startswith("simulated from the SPICE netlist") and named & extracted:
            raise DatasheetError(f"the sign-off report says {listed(sorted(named & extracted))} was simulated from its "
                                 f"schematic: {note}")
    return describe(extracted)


# trim

def read_trim_log(path):
    """code, residual_uv and untrimmed_uv from a trim sample's command.log, each given exactly once."""
    text = read_text(path)
    found = {}
    for name, kind in TRIM_FIELDS.items():
        matches = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(matches) != 1:
            raise DatasheetError(f"{path}: expected one '{name} = ' line, found {len(matches)}")
        if kind is int:
            if not re.fullmatch(r"\d+", matches[0]) or not 0 <= int(matches[0]) <= 31:
                raise DatasheetError(f"{path}: {name} = {matches[0]} is not a code from 0 to 31")
            found[name] = int(matches[0])
        else:
            found[name] = number(matches[0], f"{path}: {name}")
    return found


def read_trim(spec_folder, corners, samples, bench="trim"):
    """corner -> list of (sample, code, residual_uv, untrimmed_uv)."""
    trims = {}
    for corner in corners:
        trims[corner] = []
        for sample in range(1, samples + 1):
            entry = read_trim_log(Path(spec_folder) / bench / f"{corner}_sample_{sample}" / "command.log")
            trims[corner].append((sample, entry["code"], entry["residual_uv"], entry["untrimmed_uv"]))
    return trims


# curve files written by the benches' wrdata lines

def read_columns(path, count):
    """Whitespace-separated numbers, count to a line; returns the columns."""
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if len(fields) != count:
            raise DatasheetError(f"{path}:{line_number}: expected {count} numbers, found {len(fields)}")
        rows.append([number(field, f"{path}:{line_number}") for field in fields])
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    columns = [list(column) for column in zip(*rows)]
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise DatasheetError(f"{path}: the first column does not increase")
    return columns


def read_scaled(path, names):
    """wrdata of several real vectors: scale and value pairs, one scale shared by all."""
    columns = read_columns(path, 2 * len(names))
    for index in range(2, len(columns), 2):
        if columns[index] != columns[0]:
            raise DatasheetError(f"{path}: column {index + 1} is not the same scale as column 1")
    curves = {"scale": columns[0]}
    curves.update({name: columns[2 * index + 1] for index, name in enumerate(names)})
    return curves


def noise_spectrum(path):
    curves = read_scaled(path, ["density"])
    if curves["scale"][0] > 10.001 or curves["scale"][-1] < 9.999e6:
        raise DatasheetError(f"{path}: the spectrum does not span 10 Hz to 10 MHz")
    if min(curves["density"]) <= 0:
        raise DatasheetError(f"{path}: a noise density is not positive")
    return curves["scale"], curves["density"]


def printed_once(path, names):
    """Figures that a log prints once each, as numbers."""
    text = read_text(path)
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(matches) != 1:
            raise DatasheetError(f"{path}: expected one '{name} = ' line, found {len(matches)}")
        found[name] = number(matches[0], f"{path}: {name}")
    return found


def chop_noise_figures(path):
    """The chopped noise estimate's figures from its post script's log."""
    return printed_once(path, CHOP_NOISE_FIGURES)


def chop_noise_curve(path):
    """Frequency, the .noise density in state A and the chopped estimate, in V/rtHz."""
    frequency, unchopped, chopped = read_columns(path, 3)
    if min(unchopped + chopped) <= 0:
        raise DatasheetError(f"{path}: a noise density is not positive")
    return frequency, chopped


def wake_wave(path):
    """EN, RST, VOUT and the supply current over the wake bench's power cycle."""
    return read_scaled(path, ["en", "rst", "out", "idd", "iota"])


def chop_model_figures(path):
    """The chopped trim step and state offset that the model bench fitted."""
    return printed_once(path, ("trim_step_chop_uv", "state_offset_chop_uv"))


def loop_curves(path):
    curves = read_scaled(path, ["gain_db", "phase_deg", "reset_gain_db", "reset_phase_deg"])
    curves["frequency"] = curves.pop("scale")
    return curves


def falls(time, signal, level=0.5):
    """Times at which signal falls through level, linearly interpolated."""
    edges = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if before >= level > after:
            edges.append(time[index - 1] + (before - level) / (before - after) * (time[index] - time[index - 1]))
    return edges


def settle_steps(path, up_end=4.99e-6, down_end=9.99e-6):
    """Error against the final value after the phase 2 of each step (the second and fourth CLK falls)."""
    curves = read_scaled(path, ["up", "down", "clock"])
    edges = falls(curves["scale"], curves["clock"])
    if len(edges) != 4:
        raise DatasheetError(f"{path}: expected four CLK falls, found {len(edges)}")
    steps = {}
    for step, edge, end in (("up", edges[1], up_end), ("down", edges[3], down_end)):
        chosen = [index for index, t in enumerate(curves["scale"]) if edge <= t <= end]
        if len(chosen) < 2:
            raise DatasheetError(f"{path}: no points after the phase 2 of the {step} step")
        steps[step] = ([curves["scale"][i] - edge for i in chosen], [curves[step][i] for i in chosen])
    return steps


def dac_transfer(path):
    codes, output = read_columns(path, 2)
    if codes != [float(code) for code in range(32)]:
        raise DatasheetError(f"{path}: the codes are not 0 to 31")
    return codes, output


# records of other parts of the project

def read_record(path, header, may_fail=()):
    """A record CSV: a '#' comment line with its command, then a header line and rows.

    A column in may_fail may read 'failed' for a run that failed, which gives None.
    """
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line must be a '#' comment with the command that wrote it")
    records = list(csv.reader(lines[1:]))
    if not records or [field.strip() for field in records[0]] != header:
        raise DatasheetError(f"{path}: the second line must be {','.join(header)}")
    rows = []
    for line_number, fields in enumerate(records[1:], 3):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{line_number}: garbled line {lines[line_number - 1]!r}")
        row = {"corner": fields[0].strip()}
        if not row["corner"]:
            raise DatasheetError(f"{path}:{line_number}: no corner")
        for name, value in zip(header[1:], fields[1:]):
            failed = name in may_fail and value.strip().lower() == FAILED
            row[name] = None if failed else number(value, f"{path}:{line_number}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return lines[0].lstrip("#").strip(), rows


def record_netlist(command):
    """The netlist of a record made by signoff sim, from the configuration that it names as it is now."""
    words = command.split()
    configurations = [word for word in words if word.endswith(".toml")]
    if "signoff" not in words or "sim" not in words or len(configurations) != 1:
        raise DatasheetError(f"the record's command {command!r} is not one signoff sim of one configuration, "
                             "so its netlist can't be told")
    if "--schematic" in words:
        return "schematic blocks"
    return describe(extracted_cells(load_configuration(ROOT / configurations[0])))


def record_title(path):
    match = re.search(r"(?m)^# (.+)$", read_text(path))
    if not match:
        raise DatasheetError(f"{path}: no '# ' title")
    return match[1].strip()


def record_result(path):
    """The last paragraph of a record's Result section (its verdict), or None where it has none."""
    lines, inside = [], False
    for line in read_text(path).splitlines():
        if line.startswith("#"):
            if inside:
                break
            inside = line.lstrip("#").strip().lower() == "result"
        elif inside:
            lines.append(line)
    blocks = paragraphs("\n".join(lines))
    return " ".join(blocks[-1]) if blocks else None


def paragraphs(text):
    blocks, current = [], []
    for line in text.splitlines():
        if not line.strip():
            if current:
                blocks.append(current)
            current = []
        else:
            current.append(line.strip())
    if current:
        blocks.append(current)
    return blocks


def source_region(path):
    """The lines of the source record's Region section, up to the next heading."""
    lines, inside = [], False
    for line in read_text(path).splitlines():
        if line.startswith("#"):
            if inside:
                break
            inside = line.lstrip("#").strip().lower() == "region"
        elif inside:
            lines.append(line.rstrip())
    while lines and not lines[0]:
        lines.pop(0)
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        raise DatasheetError(f"{path}: no Region section states the source resistance and capacitance")
    return lines


def patch_plants(path):
    """What a planted fault does: the first paragraph of its patch, less its label."""
    blocks = paragraphs(read_text(path))
    if not blocks or not blocks[0][0].lower().startswith("deliberate test bug"):
        raise DatasheetError(f"{path}: the patch does not begin by saying that it is a deliberate test bug")
    text = re.sub(r"(?i)^deliberate test bug:\s*", "", " ".join(blocks[0]))
    return text[:1].upper() + text[1:]


# formatting

def figure_text(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g} {row.unit}"
    if row.minimum is not None:
        return f"min {row.minimum:g} {row.unit}"
    if row.maximum is not None:
        return f"max {row.maximum:g} {row.unit}"
    return "none"


def point_of(where, corners):
    """A values.csv place ('ff temp=85 vdd=1.62', 'tt sample 6') as corner, temperature, supply and sample."""
    match = re.fullmatch(r"(\S+)((?: (?:temp|vdd)=\S+)*)(?: sample (\d+))?", where)
    if not match or match[1] not in corners:
        raise DatasheetError(f"unknown place {where!r}")
    corner = corners[match[1]]
    point = {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd, "sample": match[3]}
    for key, value in re.findall(r"(temp|vdd)=(\S+)", match[2]):
        point[key] = number(value, f"place {where!r}")
    return point


def place(where, corners):
    point = point_of(where, corners)
    text = f"{point['corner']}, {point['temp']:g} C, {point['vdd']:g} V"
    return text + (f", sample {point['sample']}" if point["sample"] else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# the datasheet

class Sources:
    """Paths of everything that the datasheet reads."""

    def __init__(self, run, curves, records):
        self.run = Path(run)
        self.macro = self.run / MACRO
        self.curves = [Path(folder) for folder in curves] if curves else [self.macro]
        self.records = Path(records)

    def curve(self, bench, point, name):
        """The curve file of one bench run, from the first curve folder that holds that run."""
        tried = []
        for folder in self.curves:
            path = folder / "spec" / bench / point / name
            if path.parent.is_dir():
                return path
            tried.append(str(path.parent))
        raise DatasheetError(f"missing {bench} run folder for {point}: none of {', '.join(tried)}")


def point_folder(corner, temp=True, vdd=True):
    name = corner.name
    if temp:
        name += f"_temp_{corner.temp:g}"
    if vdd:
        name += f"_vdd_{corner.vdd:g}"
    return name


def collect(sources):
    macro_tables = load_configuration(ROOT / "signoff/runhush.toml")
    data = {
        "macro_rows": rows_of(macro_tables, ROOT / "signoff/runhush.toml"),
        "corners": corners_of(macro_tables),
        "macro_values": read_values(sources.macro / "spec/values.csv"),
        "macro_report": read_report(sources.macro / "report.json"),
        "pending": read_pending(ROOT / "signoff/pending"),
        "macro_extracted": extracted_cells(macro_tables),
        "faults": [(MACRO, path, fault) for path, fault in faults_of(macro_tables)],
        "leaves": {},
    }
    for cell in BLOCKS:
        path = ROOT / f"signoff/{cell}.toml"
        if not path.is_file():
            continue
        tables = load_configuration(path)
        report = read_report(sources.run / cell / "report.json")
        for figure in ("area_um2", "wiring_fF"):
            if f"{cell}.{figure}" not in report.get("figures", {}):
                raise DatasheetError(f"the {cell} report gives no {cell}.{figure}")
        picture = ROOT / f"doc/{cell}_layout.png"
        if not picture.is_file():
            raise DatasheetError(f"missing {picture}")
        data["leaves"][cell] = {"rows": rows_of(tables, path), "values": read_values(sources.run / cell / "spec/values.csv"),
                                "report": report, "picture": picture}
        data["faults"] += [(cell, fault_path, fault) for fault_path, fault in faults_of(tables)]
    if OTA not in data["leaves"]:
        raise DatasheetError(f"signoff/{OTA}.toml is missing")
    corners = data["corners"]
    samples = next((spec.get("samples") for _, t in macro_tables for spec in t.get("spec", [])
                    if spec.get("figure") == "trim.residual_uv"), None)
    if not samples:
        raise DatasheetError("no trim row gives its number of samples")
    data["trim"] = read_trim(sources.macro / "spec", corners, samples)
    data["chop_trim"] = read_trim(sources.macro / "spec", corners, samples, "chop_trim")
    data["chop_noise"] = {name: chop_noise_figures(sources.curve("chop_noise", name, "post.log")) for name in corners}
    data["chop_curve"] = {name: chop_noise_curve(sources.curve("chop_noise", name, "chop_noise_estimate.dat"))
                          for name in corners}

    data["noise"] = {name: noise_spectrum(sources.curve("noise", point_folder(c), "noise_spectrum.dat"))
                     for name, c in corners.items()}
    data["loop"] = {name: loop_curves(sources.curve("loop", point_folder(c), "loop_gain.dat")) for name, c in corners.items()}
    data["settle"] = {name: settle_steps(sources.curve("settle", point_folder(c, vdd=False), "settle.dat"))
                      for name, c in corners.items()}
    data["dac"] = {"tt": dac_transfer(sources.curve("dac", "tt", "dac_transfer.dat"))}
    data["wake"] = wake_wave(sources.curve("wake", point_folder(corners["tt"]), "wake_wave.dat"))
    data["curve_points"] = {
        "noise": [sources.curve("noise", point_folder(c), "noise_spectrum.dat") for c in corners.values()],
        "loop": [sources.curve("loop", point_folder(c), "loop_gain.dat") for c in corners.values()],
        "settle": [sources.curve("settle", point_folder(c, vdd=False), "settle.dat") for c in corners.values()],
        "dac": [sources.curve("dac", "tt", "dac_transfer.dat")],
        "chop_noise": [sources.curve("chop_noise", name, "chop_noise_estimate.dat") for name in corners],
        "wake": [sources.curve("wake", point_folder(corners["tt"]), "wake_wave.dat")],
    }

    data["source_command"], data["source"] = read_record(sources.records / "source_impedance.csv", SOURCE_HEADER,
                                                         SOURCE_RESULTS)
    data["source_region"] = source_region(sources.records / "source_impedance.md")
    data["source_title"] = record_title(sources.records / "source_impedance.md")
    data["gain_command"], data["gain_range"] = read_record(sources.records / "ota_gain_range.csv", GAIN_RANGE_HEADER,
                                                           ("gain_db",))
    for name in ("model_linearity", "model_noise", "model_comparison"):
        data[name] = (record_title(sources.records / f"{name}.md"), record_result(sources.records / f"{name}.md"))
    return data


def characteristics(data):
    """Rows of the electrical characteristics table, and the notes on rows that have no figure."""
    lines, unmeasured = [], []
    configurations = [(MACRO, row) for row in data["macro_rows"]]
    configurations += [(cell, row) for cell, leaf in data["leaves"].items() for row in leaf["rows"]]
    for configuration, row in configurations:
        if configuration == MACRO:
            values, report = data["macro_values"], data["macro_report"]
        else:
            values, report = data["leaves"][configuration]["values"], data["leaves"][configuration]["report"]
        status = row_status(report, row)
        name = row.name
        if configuration != MACRO:
            name += f" ({BLOCKS[configuration]} alone)"
        marks = []
        if row.stretch:
            marks.append("reported" if row.minimum is None and row.maximum is None else "stretch")
        if row.own:
            marks.append("own row")
        if marks:
            name += f" ({', '.join(marks)})"

        figures = values.get(row.name, [])
        if not figures:
            key = f"{configuration}:spec:{row.name}"
            if key not in data["pending"]:
                raise DatasheetError(f"row {row.name} has no figure and no line {key} in signoff/pending")
            unmeasured.append((row.name, data["pending"][key]))
            lines.append([name, row.about, limit_text(row), "not measured", "", netlist_of(data, configuration, row, None),
                          "not measured"])
            continue
        if any(figure.unit != row.unit for figure in figures):
            raise DatasheetError(f"row {row.name}: values.csv gives a unit other than {row.unit}")
        found = worst(row, figures)
        if status == "not measured":
            status = "missed (signoff/pending)"
        lines.append([name, row.about, limit_text(row), f"{figure_text(found.value)} {row.unit}",
                      place(found.where, data["corners"]), netlist_of(data, configuration, row, figures), status])
    return lines, unmeasured


def netlist_of(data, configuration, row, figures):
    if configuration != MACRO:
        report = data["leaves"][configuration]["report"]
        label = netlist_label(figures, row, {configuration}, report) if figures else f"extracted {BLOCKS[configuration]}"
        return f"{label}, other blocks schematic"
    if figures:
        label = netlist_label(figures, row, data["macro_extracted"], data["macro_report"])
    elif not data["macro_extracted"]:
        raise DatasheetError("signoff/runhush.toml gives no block a layout")
    else:
        label = describe(data["macro_extracted"])
    return f"model against {label}" if row.figure.startswith("model.") else label


def point_figure(data, row_name, where):
    """The figure of a row at one point of the sweep."""
    found = [figure for figure in data["macro_values"].get(row_name, []) if figure.where == where]
    if len(found) != 1:
        raise DatasheetError(f"row {row_name} has {len(found)} figures at {where}, not one")
    return found[0]


def worst_at_temperature(data, row_name):
    """Worst noise_1k figure at each temperature of the sweep."""
    corners, found = data["corners"], {}
    for figure in data["macro_values"].get(row_name, []):
        temp = point_of(figure.where, corners)["temp"]
        if temp not in found or figure.value > found[temp].value:
            found[temp] = figure
    if not found:
        raise DatasheetError(f"row {row_name} has no figure")
    return dict(sorted(found.items()))


def ranges(data):
    temps, supplies = set(), set()
    for figures in data["macro_values"].values():
        for figure in figures:
            point = point_of(figure.where, data["corners"])
            temps.add(point["temp"])
            supplies.add(point["vdd"])
    return (min(temps), max(temps)), (min(supplies), max(supplies))


def row_named(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise DatasheetError(f"the limits have no row {name}")


DIAGRAM = """\
 VIN --S1(P1)--+-- Cs --+--S4(P2E)--+-- INN --|-\\
 VREF -S2(P2)--+        +--S3(P1E)--VREF      |OTA >--+--- VOUT (2 pF rated load)
                                    VREF -- INP |+/   |
                        INN --+-- Cf --+--------------+
                              +-S5(RS)-+
 CLK, RST, CHOP, EN --> clkgen --> P1 P1E P2 P2E RS CH (and complements)
 CHOP, EN --> bias (beta multiplier with start-up) --> IOTA --> OTA, IDAC --> trimdac
 TRIM4..TRIM0 --> trimdac --> TRIML, TRIMR (first-stage nodes of the OTA)"""

def pins(temps, supplies):
    return [
        ["VDD, VSS", "supply", f"{supplies[0]:g} to {supplies[1]:g} V, {temps[0]:g} to {temps[1]:g} C"],
        ["CLK", "in", "1 MHz CMOS clock, phase 1 while high"],
        ["RST", "in", "CMOS, high shorts Cf (VOUT = VREF) and holds phase 1"],
        ["TRIM4..TRIM0", "in", "static offset trim code, 16 by default"],
        ["CHOP", "in", "static CMOS, high chops the OTA's first stage and selects the DAC's fine range"],
        ["EN", "in", "static CMOS, high runs the macro, low powers it down"],
        ["VREF", "in", "0.60 V reference, virtual ground of the integrator"],
        ["VIN", "in", "sensor voltage, VREF - 0.4 V to VREF + 0.4 V"],
        ["VOUT", "out", "0.2 V to 1.4 V (full scale FS = 1.2 V), rated load 2 pF"],
    ]


def run_name(sources):
    return relative(sources.run)


def curve_sentence(paths, bench, netlist):
    folders = sorted({relative(path.parent) for path in paths})
    return (f"The curve comes from the {bench} bench runs in {', '.join(folders)}, on the {netlist}.")


def render(data, sources, pictures):
    corners = data["corners"]
    macro_rows = data["macro_rows"]
    netlist = describe(data["macro_extracted"])
    rows, unmeasured = characteristics(data)
    (temp_low, temp_high), (vdd_low, vdd_high) = ranges(data)
    span = worst(row_named(macro_rows, "trim_span"), data["macro_values"]["trim_span"]).value
    step_uv = 2 * span / 31 * 1e3
    out = []

    out.append(f"<!-- generated by {COMMAND} from the sign-off run in {run_name(sources)}; edit runhush/datasheet.py -->")
    out.append("# Runhush datasheet\n")
    out.append("Runhush is a hard macro for a microcontroller, a low-noise switched-capacitor charge amplifier on SKY130 "
               "that reads off-chip capacitive and piezo sensors. A non-inverting, parasitic-insensitive integrator samples "
               "VIN on Cs in phase 1 and moves the charge onto Cf in phase 2, so VOUT steps by (Cs/Cf)(VIN - VREF) on every "
               "1 MHz clock. Cs = Cf = 4 pF (cap_mim_m3_1). The OTA is a two-stage Miller amplifier whose PMOS input pair is "
               "sized for flicker noise. A five-bit current DAC trims the offset, a self-biased beta multiplier feeds the OTA "
               "and the DAC, and a transistor clock generator makes the phases from CLK.\n")
    out.append("```\n" + DIAGRAM + "\n```\n")
    out.append("## Pins\n")
    out.append(table(["Pin", "Direction", "Function"], pins((temp_low, temp_high), (vdd_low, vdd_high))) + "\n")

    out.append("## Operation\n")
    out.append("### Integration\n")
    out.append("While CLK is high the macro is in phase 1. S1 and S3 connect Cs between VIN and VREF, and Cf holds VOUT. "
               "While CLK is low the macro is in phase 2. S2 and S4 connect Cs between VREF and the OTA's inverting input, so "
               "its charge moves onto Cf. Each phase 2 steps VOUT by g (VIN - VREF) + e(code), where g is close to 1 and "
               "e(code) is the offset step of the switches' charge and the OTA's offset at the trim code. S3 and S4 are "
               "driven by early phases that open first, so their channel charge does not depend on VIN. The clock generator "
               "keeps the phases from overlapping. VOUT is valid from the end of the phase 2 settling until the next phase 2.\n")
    out.append("### Reset\n")
    out.append("RST high closes S5 across Cf, so VOUT = VREF, and holds phase 1 at once, so Cs keeps sampling. After RST "
               "falls, the release waits for the first CLK rise, and the first phase 2 comes at the CLK fall after that. "
               "A full phase 1 therefore always precedes the first phase 2, whatever the time of RST's fall against CLK.\n")
    out.append("### Offset trim\n")
    out.append("TRIM4..TRIM0 steer the 31 units of the trim DAC into one side or the other of the OTA's first stage. Each "
               f"code moves e(code) by about {step_uv:.0f} uV a cycle at the input, and no code is neutral. The production "
               "trim (runhush/trim.py, `make trim`) finds the code at 1.8 V and 27 C:\n")
    out.append("1. The macro is reset and integrates VIN = VREF for four cycles. The drift of VOUT per cycle is the offset at that code.\n"
               "2. The DAC's sign is read from the offsets at codes 16 and 15.\n"
               "3. Each bit is decided from TRIM4 down to TRIM0, keeping a bit where the offset times the DAC's sign is not positive.\n"
               "4. The final code and its upper neighbour are compared, and the one with the smaller offset is kept.\n")
    out.append("The trim stops with an error on a missing or non-finite measurement, on an offset that moves against the "
               "DAC's sign between any two codes, and on a search that ends on code 0 or 31 with more than half a step left. "
               "The code found at 1.8 V and 27 C is kept at every supply and temperature.\n")

    model_chop = chop_model_figures(sources.macro / "spec/model_chop/tt/command.log")
    chop_row = row_named(macro_rows, "chop_offset_trimmed")
    chop_limit = f"{chop_row.maximum:g} {chop_row.unit}"
    out.append("### Chopped mode\n")
    out.append("CHOP high chops the OTA's first stage. Three choppers of four nfet_01v8_lvt switches each sit at the "
               "pair's gates, at its drains and at the mirror's drains. They are straight in state A and crossed in state "
               "B, which keeps the signal's polarity and reverses the sign of the pair's and the mirror's offset and "
               "flicker noise. The trim DAC stays on the first-stage nodes outside the choppers, so it can still null the "
               "switches' charge of the integrator, which no chopper acts on. CHOP high also selects a quarter of the "
               f"DAC's current, so each code moves the chopped offset by about {model_chop['trim_step_chop_uv']:.0f} uV a "
               "cycle (model bench at tt). CHOP low holds state A, so the switches stay in the path of the unchopped "
               "macro.\n")
    out.append("The state is A while RST holds and through the first phase 2 after the release, and it toggles at the "
               "start of every phase 1 after that, after S4 has opened. With a state offset of +Vos in state A and -Vos "
               "in state B, VOUT in phase 1 stands at -Vos from its reset level after an odd number of cycles and at 0 "
               "after an even number, and a held phase 2 shows +Vos or -2Vos. VOUT must therefore be read in phase 1 "
               "after an even number of cycles from the release. Vos was "
               f"{model_chop['state_offset_chop_uv']:.0f} uV at tt without mismatch (model bench), and on a die with "
               "mismatch it also carries the pair's and the mirror's offsets.\n")
    out.append("The chopped mode is trimmed on its own, with the same search and CHOP high (`make trim SEED=n CHOP=1`, "
               f"`python3 -m runhush.trim --chop`). Its trimmed offset holds the {chop_limit} row at the tt, ss and ff "
               "corners' own supply and temperature, and fails it at 1.98 V and -40 C and at ss, 1.62 V and 85 C. The code "
               "found with CHOP high is valid with CHOP high only, and the production code with CHOP low only.\n")

    worst_of = {name: worst(row_named(macro_rows, name), data["macro_values"][name])
                for name in ("idd_off", "vout_off_leak", "t_wake", "wake_function")}
    wake_row = row_named(macro_rows, "t_wake")
    out.append("### Power-down\n")
    out.append("EN low powers the macro down for the MCU's sleep modes, and EN high runs it as described above. With EN "
               "low the bias holds its core and both outputs off, the OTA cuts its second stage from VDD and holds its "
               "driver off, and the clock generator sees a reset that acts as RST does (phase 1 held, chopper state A) "
               "except that S5 opens, so VOUT is not driven. CLK enters the clock generator through a NAND with EN, so a "
               "running clock toggles nothing inside. The supply current with EN low was at most "
               f"{figure_text(worst_of['idd_off'].value)} uA ({place(worst_of['idd_off'].where, corners)}). Outside the "
               "sign-off's points the crossing fs, 85 C, 1.98 V leaks more (doc/crossings.md, With the power-down "
               "mode).\n")
    out.append(table(["Pin", "With EN low"], [
        ["EN", "low"],
        ["CLK", "may keep running at 1 MHz, or stop at either level"],
        ["RST", "either level, the macro is held in reset by EN"],
        ["TRIM4..TRIM0, CHOP", "any static level"],
        ["VIN, VREF", "within their ranges (phase 1 is held, so S1 and S3 connect Cs between them), leakage only"],
        ["VOUT", "not driven, at most "
                 f"{figure_text(worst_of['vout_off_leak'].value)} uA into a source holding it between 0.2 and 1.4 V "
                 f"({place(worst_of['vout_off_leak'].where, corners)})"],
        ["VDD", f"at most {figure_text(worst_of['idd_off'].value)} uA"],
    ]) + "\n")
    out.append("The power-down sequence is as follows.\n")
    out.append("1. EN falls, at any time. An integration in progress is lost, and VOUT is left where it was.\n"
               "2. RST is set high, before or with EN's rise.\n"
               f"3. EN rises, and RST is held high for t_wake (at most {wake_row.maximum:g} us). In that time the start-up "
               "kicks the bias, IOTA reaches its value and the OTA, a follower in reset, brings VOUT to VREF. The wake "
               f"took at most {figure_text(worst_of['t_wake'].value)} us ({place(worst_of['t_wake'].where, corners)}).\n"
               "4. RST falls, and the release waits for the first CLK rise as after any reset. The first twelve steps "
               f"after a power cycle kept a gain error of at most {figure_text(worst_of['wake_function'].value)} % "
               f"({place(worst_of['wake_function'].where, corners)}).\n")
    out.append("If RST is released before t_wake, the first cycles integrate with the OTA not yet biased, and VOUT is "
               "wrong until the next reset. Nothing latches and no current is left flowing, so a reset after t_wake "
               "recovers. An EN rise with RST low is a reset that ends at once: S5 closes until the next CLK rise, where "
               "the release comes, so the macro integrates before the OTA is biased and VOUT is wrong until the next "
               "reset, as above.\n")

    out.append("## Electrical characteristics\n")
    out.append(f"The figures come from the sign-off run in {run_name(sources)}. Each is the worst over the sign-off's "
               "corners, the temperature and supply sweeps inside each corner where the row has them, and its mismatch samples. "
               f"The macro's configuration (signoff/runhush.toml) ended {verdict_line(data['macro_report'])}, "
               + ", ".join(f"the drawn {BLOCKS[cell]}'s (signoff/{cell}.toml) {verdict_line(leaf['report'])}"
                           for cell, leaf in data["leaves"].items())
               + f", with signoff {data['macro_report']['version']}.\n")
    corner_text = ", ".join(f"{c.name} ({c.vdd:g} V, {c.temp:g} C)" for c in corners.values())
    out.append(f"The corners are {corner_text}, with resistors and capacitors high at ss and low at ff. Every row of the "
               f"macro is simulated on the {netlist}. Each drawn block comes from Magic's extraction (capacitance only) with "
               "its parallel fingers of 7 um or more merged in pieces of at most 1000 um (runhush/merge.py), which the "
               "sign-off's own table calls schematic. Each drawn block also has a row of its own judged on Magic's "
               "extraction of that block alone. A stretch row gates nothing, a reported row has no limit, and an own "
               "row is the project's beside the specification's.\n")
    out.append(table(["Row", "Description", "Limit", "Worst", "Where", "Netlist", "Status"], rows) + "\n")
    for name, reason in unmeasured:
        out.append(f"{name} is not measured, because {reason}.\n")

    out.append("### Trim codes and offsets\n")
    out.append("The offsets are per cycle at the input, as magnitudes. The untrimmed offset is at code 16, and the code is "
               "found on typical models for each sample and then applied at each corner.\n")
    out.append(trim_table(data["trim"]) + "\n")
    out.append("In chopped mode the code is found with CHOP high on typical models for each sample and applied at each "
               "corner with CHOP high.\n")
    out.append(trim_table(data["chop_trim"]) + "\n")

    out.append("## Noise\n")
    noise_by_temp = worst_at_temperature(data, "noise_1k")
    cs = size.TARGET["cs_f"]
    body = []
    for temp, figure in noise_by_temp.items():
        rms, folded = size.sampled_ktc(cs, temp + 273.15)
        body.append([f"{temp:g}", f"{rms * 1e6:.1f}", f"{folded * 1e9:.1f}", f"{figure.value:.1f}", place(figure.where, corners)])
    out.append(f"The headline is the OTA's own input noise from .noise on the {netlist}, "
               "referred to its non-inverting input, at trim codes 0, 16 and 31. ngspice has no periodic noise analysis and "
               "its devices are silent in transient, so every sampled term below is an estimate. The first-order aliasing "
               "expression of \"Noise Analysis and Low-Noise Design of MOS Analog Integrated Circuits\" (Section 4) gives the "
               "sample-and-hold view of the kT/C noise, with a 1 us period, a 0.5 us hold and a 1 kOhm switch.\n")
    out.append(table(["Temperature (C)", "kT/C estimate, rms a sample (uV)", "kT/C sample-and-hold view at 1 kHz (nV/rtHz)",
                      "OTA .noise at 1 kHz, worst (nV/rtHz)", "Where"], body) + "\n")
    out.append("The integrator reads VOUT once a cycle and sums every sample, so a sampled term of rms sigma counts at the "
               "input as a white density of sqrt(2 sigma^2 / fs) at fs = 1 MHz. The OTA's broadband noise is sampled at the "
               "end of each phase 2, with its white floor (the .noise density at 1 MHz) over the noise bandwidth of the "
               "phase-2 loop (the integral of |L/(1+L)|^2 over the loop bench's curve). The macro's total adds both sampled "
               "terms to the OTA's .noise less its floor, at 1 kHz and over 10 Hz to 10 kHz. Each figure is an estimate "
               "from the sign-off's loop and noise runs at the corner's own supply and temperature (spectrum at code 16).\n")
    body = []
    for name, corner in corners.items():
        where = f"{name} temp={corner.temp:g} vdd={corner.vdd:g}"
        frequency, density = data["noise"][name]
        loop = data["loop"][name]
        response = [10 ** (gain / 20) * cmath.exp(1j * math.radians(phase))
                    for gain, phase in zip(loop["gain_db"], loop["phase_deg"])]
        floor = size.noise_floor(frequency, density)
        bandwidth = size.noise_bandwidth(loop["frequency"], response)
        headline = point_figure(data, "noise_1k", where).value * 1e-9
        integrated = point_figure(data, "noise_integrated", where).value * 1e-6
        terms = size.sampled_noise(cs, corner.temp + 273.15, floor, bandwidth, headline, integrated)
        body.append([place(where, corners), f"{terms['ktc_rms'] * 1e6:.1f}", f"{terms['ktc_white'] * 1e9:.1f}",
                     f"{floor * 1e9:.1f}", f"{bandwidth / 1e6:.2f}", f"{terms['ota_rms'] * 1e6:.1f}",
                     f"{terms['ota_white'] * 1e9:.1f}", f"{headline * 1e9:.1f}", f"{terms['total_1k'] * 1e9:.1f}",
                     f"{integrated * 1e6:.2f}", f"{terms['total_integrated'] * 1e6:.2f}"])
    out.append(table(["Where", "kT/C rms a sample (uV)", "kT/C white equivalent (nV/rtHz)", "OTA floor (nV/rtHz)",
                      "Phase-2 noise bandwidth (MHz)", "OTA sampled rms (uV)", "OTA sampled white equivalent (nV/rtHz)",
                      "OTA .noise at 1 kHz, headline (nV/rtHz)", "Macro total at 1 kHz, estimate (nV/rtHz)",
                      "OTA .noise 10 Hz to 10 kHz (uVrms)", "Macro total 10 Hz to 10 kHz, estimate (uVrms)"], body) + "\n")
    out.append("In chopped mode the estimate starts from the OTA's .noise spectrum in state A (switches on, code 16, "
               "the DAC's fine range), folded by the chopper's odd harmonics at 500 kHz with the weight (2/(n pi))^2, "
               "and harmonics past the end of the spectrum (100 MHz) taken at its last density. It adds the toggle charge, "
               "which .noise can't see: at each toggle one pair gate moves from INP to INN with kT Cg of frozen charge, "
               "which lands on Cf, so it counts as a white density of sqrt(2 sigma^2 / 1 MHz) at the input. Cg is the gate "
               "capacitance of one side of the pair, from an AC run of a lone device of its size at 30 uA and at VREF. "
               "Every figure of this table is an estimate from .noise, from the chop_noise bench runs of the sign-off.\n")
    body = []
    for name, corner in corners.items():
        figures = data["chop_noise"][name]
        body.append([name, f"{figures['cg_pf']:.2f}", f"{figures['toggle_uv']:.1f}", f"{figures['vn_toggle_nv']:.1f}",
                     f"{figures['vn_unchopped_10_nv']:.0f}", f"{figures['vn_folded_10_nv']:.1f}",
                     f"{figures['vn_10_nv']:.1f}", f"{figures['vn_unchopped_1k_nv']:.1f}", f"{figures['vn_1k_nv']:.1f}"])
    out.append(table(["Corner", "Cg (pF)", "Toggle charge rms at the input (uV)", "Toggle white equivalent (nV/rtHz)",
                      ".noise in state A at 10 Hz (nV/rtHz)", "Folded .noise at 10 Hz (nV/rtHz)",
                      "Chopped estimate at 10 Hz (nV/rtHz)", ".noise in state A at 1 kHz (nV/rtHz)",
                      "Chopped estimate at 1 kHz (nV/rtHz)"], body) + "\n")
    out.append(f"The noise of the real-number model is recorded in \"{data['model_noise'][0]}\"{verdict_of(data['model_noise'])}, "
               f"and its linearity over the input range in \"{data['model_linearity'][0]}\"{verdict_of(data['model_linearity'])}. "
               "Both come from the model, not from transistors. The model against the transistors over 300 cycles and at "
               f"codes 0 and 31 is recorded in \"{data['model_comparison'][0]}\"{verdict_of(data['model_comparison'])}.\n")

    out.append("## Application conditions\n")
    out.append(table(["Condition", "Range"], [
        ["Supply VDD", f"{vdd_low:g} to {vdd_high:g} V"],
        ["Temperature", f"{temp_low:g} to {temp_high:g} C"],
        ["VREF", "0.60 V"],
        ["VIN", "VREF - 0.4 V to VREF + 0.4 V"],
        ["CLK", "1 MHz, phase 1 while high"],
        ["Load on VOUT", "2 pF rated"],
        ["VIN source", "the region below"],
        ["VREF source", "100 Ohm, as in the production trim"],
    ]) + "\n")
    out.append("The trimmed offset depends on the VIN source at the switching edges, because the channel charge of the "
               "top-plate switch divides according to the impedances on each side as it opens. "
               "The production trim ties VIN to VREF through 100 Ohm with no capacitance, and drives VREF through 100 Ohm "
               "as well. VREF's source moves the trimmed offset as VIN's does, so the trimmed offset holds with VREF driven "
               "through 100 Ohm in use, or with the trim run on the application's own VREF source.\n")
    out.append(source_table(data) + "\n")
    out.append(f"The record \"{data['source_title']}\" gives the region as follows.\n")
    out.append("\n".join(f"> {line}" if line else ">" for line in data["source_region"]) + "\n")

    out.append("## Verification\n")
    out.append("Every sign-off run plants the following faults, each in a copy of the project, and requires the named "
               "check to catch it.\n")
    out.append(table(["Fault", "Configuration", "Plants", "Must fail", "Result"], fault_rows(data)) + "\n")
    out.append("The macro has no synthesised logic, so it has no logic fault and no logic flow.\n")

    out.append("## Layout\n")
    out.append("Each drawn block is a short gdstk script in layout/ with the matching it needs. Its own configuration "
               "requires zero DRC errors in KLayout's deck and Magic's full rules and an LVS match, and gives its area and "
               "the capacitance of its extracted wiring."
               + "".join(f" The {BLOCKS[cell]} is not drawn yet." for cell in BLOCKS if cell not in data["leaves"]) + "\n")
    body = []
    for cell, leaf in data["leaves"].items():
        figures, checks = leaf["report"]["figures"], leaf["report"]["checks"]
        body.append([BLOCKS[cell], f"{figures[cell + '.area_um2']:,.0f}", f"{figures[cell + '.wiring_fF']:,.0f}",
                     checks["drc"]["status"], checks["lvs"]["status"]])
    out.append(table(["Block", "Area (um^2)", "Wiring capacitance (fF)", "DRC", "LVS"], body) + "\n")

    out.append("## Curves\n")
    sections = [
        ("Input noise spectrum", "noise_spectrum.png", curve_sentence(data["curve_points"]["noise"], "noise", netlist)),
        ("Estimated input noise in both modes", "chop_noise.png",
         curve_sentence(data["curve_points"]["noise"] + data["curve_points"]["chop_noise"], "noise and chop_noise", netlist)
         + " Solid lines are the OTA's .noise with CHOP low (code 16), dashed lines the chopped estimate with its "
         "toggle charge, and both are estimates from .noise."),
        ("Loop gain in phase 2 and in reset", "loop_gain.png",
         curve_sentence(data["curve_points"]["loop"], "loop", netlist)
         + " Solid lines are phase 2, dashed lines reset, and the dotted line is the phase at which the margin would be "
         f"{row_named(macro_rows, 'phase_margin').minimum:g} deg."),
        ("Settling", "settling.png",
         curve_sentence(data["curve_points"]["settle"], "settle", netlist)
         + f" The dotted line is the {SETTLE_BAND_V * 1e3:g} mV band (0.05 % of the 0.4 V step) and the dashed line the "
         f"{row_named(macro_rows, 'settling').maximum:g} ns limit."),
        ("Trim DAC transfer", "dac_transfer.png",
         curve_sentence(data["curve_points"]["dac"], "dac", netlist + ", the OTA as a follower")),
        ("Offsets of the mismatch samples", "offsets.png",
         f"The bars come from the trim runs in {relative(sources.macro / 'spec/trim')}, on the {netlist}. "
         "The dashed lines are the limits of the trimmed rows."),
        ("Power cycle", "power_cycle.png",
         curve_sentence(data["curve_points"]["wake"], "wake", netlist)
         + " EN is low from 1 to 21 us, with VOUT held through 1 kOhm at 0.2 V from 2 us and at 1.4 V from 11 to 20 us. RST "
         "falls at 31.2 us, and the macro then steps six times at +50 mV and six times at -25 mV. The shaded band is "
         "t_wake from EN's rise."),
        ("OTA gain over the output range", "ota_gain_range.png",
         f"The curve comes from the record of the OTA's gain over the output range ({data['gain_command']}), on the "
         f"{record_netlist(data['gain_command'])}. "
         f"{gain_range_sentence(data)}"),
    ]
    sections += [(f"Layout of the {BLOCKS[cell]}", os.path.relpath(leaf["picture"], pictures),
                  f"The picture is written by layout/plot.py from the layout that the sign-off extracts "
                  f"(layout/{cell}.py).") for cell, leaf in data["leaves"].items()]
    for title, picture, sentence in sections:
        out.append(f"### {title}\n")
        out.append(f"{sentence}\n")
        out.append(f"![{title}]({picture})\n")
    return "\n".join(out)


def trim_table(trims):
    """Code and offsets of each sample, untrimmed and trimmed at every corner."""
    corners = list(trims)
    header = ["Sample", "Code"] + [f"Untrimmed {c} (uV)" for c in corners] + [f"Trimmed {c} (uV)" for c in corners]
    body = []
    for index, entry in enumerate(trims[corners[0]]):
        codes = sorted({trims[c][index][1] for c in corners})
        body.append([entry[0], " or ".join(str(code) for code in codes)]
                    + [f"{trims[c][index][3]:.0f}" for c in corners]
                    + [f"{trims[c][index][2]:.0f}" for c in corners])
    return table(header, body)


def verdict_of(record):
    return f" (result: {record[1].rstrip('.')})" if record[1] else ""


def source_table(data):
    """Worst shift of the trimmed offset over the corners, for each source resistance and capacitance."""
    shifts = {}
    for row in data["source"]:
        key = (row["rsource_ohm"], row["csource_f"])
        if row["shift_uv"] is None or shifts.get(key, 0.0) is None:
            shifts[key] = None
        else:
            shifts[key] = max(shifts.get(key, 0.0), abs(row["shift_uv"]))
    resistances = sorted({key[0] for key in shifts})
    capacitances = sorted({key[1] for key in shifts})
    corners = list(dict.fromkeys(row["corner"] for row in data["source"]))
    header = ["Source resistance"] + [f"{engineering(c, 'F')}" for c in capacitances]
    body = [[engineering(r, "Ohm")] + [shift_text(shifts, (r, c)) for c in capacitances] for r in resistances]
    return (f"The largest shift of the trimmed offset over {', '.join(corners)} against the source of the trim, in uV a "
            f"cycle at the input, is given below from the record's runs ({data['source_command']}). A failed run is "
            "marked as such.\n\n" + table(header, body))


def shift_text(shifts, key):
    if key not in shifts:
        return ""
    return FAILED if shifts[key] is None else f"{shifts[key]:.0f}"


def engineering(value, unit):
    if value == 0:
        return f"0 {unit}" if unit != "F" else "no capacitor"
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:g} {prefix}{unit}"
    return f"{value:g} {unit}"


def gain_range_sentence(data):
    measured = [row for row in data["gain_range"] if row["gain_db"] is not None]
    if not measured:
        raise DatasheetError("the OTA gain range record has no measured gain")
    least = min(measured, key=lambda row: row["gain_db"])
    text = (f"The least gain is {least['gain_db']:.1f} dB at VOUT = {least['vout_v']:g} V ({least['corner']}, "
            f"{least['temp']:g} C, {least['vdd']:g} V). No row judges it.")
    failed = [row for row in data["gain_range"] if row["gain_db"] is None]
    if failed:
        points = ", ".join(f"{row['corner']} {row['temp']:g} C {row['vdd']:g} V at {row['vout_v']:g} V" for row in failed[:6])
        points += f" and {len(failed) - 6} more" if len(failed) > 6 else ""
        text += f" The record has no gain at {len(failed)} point{'s' * (len(failed) > 1)}, whose runs failed ({points})."
    return text


def fault_rows(data):
    rows = []
    reports = {MACRO: data["macro_report"], **{cell: leaf["report"] for cell, leaf in data["leaves"].items()}}
    for configuration, path, fault in data["faults"]:
        for key in ("name", "patch", "fails"):
            if key not in fault:
                raise DatasheetError(f"{path}: a [[fault]] has no {key}")
        items = [item for item in reports[configuration]["checks"]["faults"]["items"] if item.get("name") == fault["name"]]
        if len(items) != 1:
            raise DatasheetError(f"the {configuration} report has no result for fault {fault['name']}")
        text = items[0].get("text", "")
        result = text if items[0].get("status") == "pass" else f"not caught: {text}"
        rows.append([fault["name"], configuration, patch_plants(ROOT / fault["patch"]), fault["fails"], result])
    if not rows:
        raise DatasheetError("no [[fault]] is configured")
    return rows


def pictures_of(data):
    noise_limit = row_named(data["macro_rows"], "noise_1k").maximum
    limits_uv = {}
    for row in data["macro_rows"]:
        if row.figure == "trim.residual_uv":
            for figure in data["macro_values"].get(row.name, []):
                limits_uv[point_of(figure.where, data["corners"])["corner"]] = row.maximum
    gains = {}
    for row in sorted((row for row in data["gain_range"] if row["gain_db"] is not None), key=lambda row: row["vout_v"]):
        key = (row["corner"], row["temp"], row["vdd"])
        gains.setdefault(key, ([], []))
        gains[key][0].append(row["vout_v"])
        gains[key][1].append(row["gain_db"])
    return {
        "noise_spectrum.png": curves.noise_spectrum(data["noise"], noise_limit),
        "chop_noise.png": curves.chop_noise(data["noise"], data["chop_curve"],
                                            row_named(data["macro_rows"], "chop_noise_10").maximum),
        "loop_gain.png": curves.loop_gain(data["loop"], row_named(data["macro_rows"], "phase_margin").minimum),
        "settling.png": curves.settling(data["settle"], SETTLE_BAND_V, row_named(data["macro_rows"], "settling").maximum),
        "dac_transfer.png": curves.dac_transfer(data["dac"]),
        "power_cycle.png": curves.power_cycle(data["wake"], point_figure(
            data, "t_wake", f"tt temp={data['corners']['tt'].temp:g} vdd={data['corners']['tt'].vdd:g}").value),
        "offsets.png": curves.offsets(data["trim"], limits_uv),
        "ota_gain_range.png": curves.ota_gain_range(gains, row_named(data["leaves"][OTA]["rows"], "dc_gain").minimum),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m runhush.datasheet", description="the datasheet and its curves")
    parser.add_argument("--run", default="build/signoff", help="folder of the sign-off run of every configuration")
    parser.add_argument("--curves", action="append", help="run folder holding spec/BENCH/POINT curve files, in place of "
                                                          "the sign-off run's (repeat for several)")
    parser.add_argument("--records", default="doc/records", help="folder of the recorded long runs")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its curves")
    args = parser.parse_args(argv)

    absolute = [Path(p) if Path(p).is_absolute() else ROOT / p for p in (args.run, args.records, args.out)]
    curve_folders = [Path(p) if Path(p).is_absolute() else ROOT / p for p in args.curves or []]
    sources = Sources(absolute[0], curve_folders, absolute[1])
    out = absolute[2]
    try:
        data = collect(sources)
        pictures = pictures_of(data)
        text = render(data, sources, out)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, picture in pictures.items():
        (out / name).write_bytes(picture)
        print(f"{relative(out / name)}: {len(picture)} bytes")
    (out / "datasheet.md").write_text(text + "\n")
    print(f"{relative(out / 'datasheet.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
