import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
OTA_NETLIST = ROOT / "netlist" / "runhush_ota.spice"
BIAS_NETLIST = ROOT / "netlist" / "runhush_bias.spice"
BUILD = ROOT / "build" / "size"

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 1e6
FLOOR_FREQUENCY = 1e6
MIM_F_PER_UM2 = 2.0e-15

FLAVOURS = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
SWEEP_LENGTHS = {
    "nfet_01v8": [0.5, 1, 2, 4, 6, 8, 12, 20],
    "pfet_01v8": [0.5, 1, 2, 4, 6, 8, 12, 20],
    "nfet_01v8_lvt": [0.5, 1, 2, 4, 6, 8, 12, 20],
    "pfet_01v8_lvt": [0.5, 1, 2, 4, 6, 8, 12, 20],
}
SWEEP_WIDTH = 10.0
SWEEP_VDS = 0.6
SWEEP_VGS = [round(0.1 + 0.025 * k, 4) for k in range(57)]
COLUMNS = ["l_um", "w_um", "vgs", "id", "gm", "gds", "cgg", "sid_1k", "sid_white"]

# budget at tt, 27 C
TARGET = {
    "tail_a": 60e-6,
    "stage2_a": 150e-6,
    "pair_flicker_v2": 400e-18,
    "load_flicker_v2": 400e-18,
    "load_gm_id": 14.9,
    "gbw_hz": 15.5e6,
    "beta": 0.4,
    "cs_f": 4e-12,
    "cf_f": 4e-12,
}


class SizeError(RuntimeError):
    pass


def is_pmos(flavour):
    return flavour.startswith("pfet")


def spice_header():
    return "\n".join([f".lib {KIT_LIB} tt", ".temp 27"])


def control_prelude():
    return "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run_ngspice(deck_path):
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            capture_output=True, text=True, timeout=1200)
    if result.returncode != 0:
        raise SizeError(f"ngspice failed on {deck_path}: {result.stderr[-800:]}")
    return result.stdout


# device sweeps

def device_line(name, drain, gate, source, bulk, flavour, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{flavour} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def sweep_deck(flavour, lengths):
    sign = -1 if is_pmos(flavour) else 1
    lines = [f"* {flavour} sweep", spice_header(), f"vg g 0 dc 0 ac 1"]
    for k, length in enumerate(lengths):
        lines.append(f"vd{k} d{k} 0 {sign * SWEEP_VDS}")
        lines.append(f"h{k} o{k} 0 vd{k} 1")
        lines.append(device_line(f"xm{k}", f"d{k}", "g", "0", "0", flavour, SWEEP_WIDTH, length))
    lines.append(".control")
    lines.append(control_prelude().strip())
    lines.append(f"foreach vgs {' '.join(str(v) for v in SWEEP_VGS)}")
    lines.append(f"alter vg dc = {sign}*$vgs")
    lines.append("op")
    for k, length in enumerate(lengths):
        device = f"@m.xm{k}.msky130_fd_pr__{flavour}"
        lines.append(f"let id{k} = abs(i(vd{k}))")
        lines.append(f"let gm{k} = {device}[gm]")
        lines.append(f"let gds{k} = {device}[gds]")
        lines.append(f"let cgg{k} = abs({device}[cgg])")
        lines.append(f"echo op {length} $vgs $&id{k} $&gm{k} $&gds{k} $&cgg{k}")
    for k, length in enumerate(lengths):
        for tag, freq in (("1k", "1k"), ("white", "100meg")):
            lines.append(f"noise v(o{k}) vg dec 1 {freq} {freq}")
            lines.append("setplot noise1")
            lines.append(f"echo noise {tag} {length} $vgs $&onoise_spectrum")
            lines.append("destroy all")
    lines.append("end")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def parse_sweep(text, flavour):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0] == "op":
            key = (float(fields[1]), float(fields[2]))
            rows.setdefault(key, {})
            rows[key].update(id=float(fields[3]), gm=float(fields[4]), gds=float(fields[5]),
                             cgg=float(fields[6]))
        elif len(fields) == 5 and fields[0] == "noise":
            key = (float(fields[2]), float(fields[3]))
            rows.setdefault(key, {})
            rows[key]["sid_" + fields[1]] = float(fields[4]) ** 2
    table = []
    for (length, vgs), values in sorted(rows.items()):
        if set(values) != {"id", "gm", "gds", "cgg", "sid_1k", "sid_white"}:
            raise SizeError(f"{flavour}: incomplete sweep output at l={length} vgs={vgs}")
        table.append({"l_um": length, "w_um": SWEEP_WIDTH, "vgs": vgs, **values})
    if not table:
        raise SizeError(f"{flavour}: ngspice printed no sweep points")
    return table


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS + ["gm_id", "ft_hz", "gm_gds"])
        writer.writeheader()
        for row in table:
            out = {name: row[name] for name in COLUMNS}
            out["gm_id"] = row["gm"] / row["id"] if row["id"] > 0 else 0.0
            out["ft_hz"] = row["gm"] / (2 * math.pi * row["cgg"]) if row["cgg"] > 0 else 0.0
            out["gm_gds"] = row["gm"] / row["gds"] if row["gds"] > 0 else 0.0
            writer.writerow(out)


def load_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizeError(f"missing table {path}")
    table = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise SizeError(f"{path}: missing columns {missing}")
        for number, row in enumerate(reader, start=2):
            entry = {}
            for name in COLUMNS:
                try:
                    value = float(row[name])
                except (TypeError, ValueError):
                    raise SizeError(f"{path} line {number}: {name} is not a number: {row[name]!r}")
                if not math.isfinite(value):
                    raise SizeError(f"{path} line {number}: {name} is not finite")
                entry[name] = value
            table.append(entry)
    if not table:
        raise SizeError(f"{path}: empty table")
    return table


def sweep_flavour(flavour, lengths, folder=BUILD):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / f"sweep_{flavour}"
    work.mkdir(exist_ok=True)
    deck = work / "sweep.sp"
    deck.write_text(sweep_deck(flavour, lengths))
    table = parse_sweep(run_ngspice(deck), flavour)
    write_table(folder / f"{flavour}.csv", table)
    return table


# table look-up

class Device:
    def __init__(self, table):
        self.by_length = {}
        for row in table:
            self.by_length.setdefault(row["l_um"], []).append(row)
        for rows in self.by_length.values():
            rows.sort(key=lambda row: row["vgs"])

    def at(self, length, width, current):
        """Small-signal values of a device of this width at this drain current."""
        if length not in self.by_length:
            raise SizeError(f"no sweep at l={length}; lengths are {sorted(self.by_length)}")
        rows = [row for row in self.by_length[length] if row["id"] > 0]
        density = np.log([row["id"] / row["w_um"] for row in rows])
        target = math.log(current / width)
        if not density[0] <= target <= density[-1]:
            raise SizeError(f"current density {current / width:.3g} A/um outside the sweep at l={length}")
        scale = width / rows[0]["w_um"]
        out = {"vgs": float(np.interp(target, density, [row["vgs"] for row in rows]))}
        for name in ("gm", "gds", "cgg", "sid_1k", "sid_white"):
            values = np.log([row[name] for row in rows])
            out[name] = scale * math.exp(float(np.interp(target, density, values)))
        out["sid_flicker"] = max(out["sid_1k"] - out["sid_white"], 0.0)
        out["id"] = current
        return out

    def width_for_gm_id(self, length, current, gm_id):
        rows = [row for row in self.by_length[length] if row["id"] > 0]
        ratios = [row["gm"] / row["id"] for row in rows]
        densities = [row["id"] / row["w_um"] for row in rows]
        order = np.argsort(ratios)
        density = math.exp(float(np.interp(gm_id, np.array(ratios)[order], np.log(np.array(densities)[order]))))
        return current / density


# the paper's first-order rules

def paper_load_ratio(process_factor, l1, l3):
    """Load-pair flicker over input-pair flicker, (Kn un / Kp up)(L1/L3)^2, Section 2 of the paper."""
    if l1 <= 0 or l3 <= 0:
        raise SizeError("lengths must be positive")
    return process_factor * (l1 / l3) ** 2


def load_term(sid3_flicker, gm1):
    """Load flicker referred to the input, S_id3 / gm1^2, for one load device."""
    if gm1 <= 0:
        raise SizeError("gm1 must be positive")
    return sid3_flicker / gm1 ** 2


def aliased_density(s0, wc, period, hold, frequency):
    """Sampled and held first-order noise, equation 15 of Section 4 of the paper."""
    if period <= 0 or hold <= 0 or wc <= 0:
        raise SizeError("period, hold time and corner must be positive")
    omega = 2 * math.pi * frequency
    x = hold * omega / 2
    sinc = 1.0 if x == 0 else math.sin(x) / x
    a = wc * period
    if a > 50:
        fold = 1.0 / (1.0 - math.cos(omega * period) * 2 * math.exp(-a))
    else:
        fold = math.sinh(a) / (math.cosh(a) - math.cos(omega * period))
    return (hold / period) ** 2 * s0 * (a / 2) * sinc ** 2 * fold


def sampled_ktc(cs, temperature):
    """Sampled kT/C noise of the integrator, an estimate: 2kT/Cs a sample, referred to the input.

    Returns the rms value a sample in volts and the density at 1 kHz folded by the first-order
    aliasing expression (T 1 us, hold 0.5 us, 1 kOhm switch), in V/rtHz.
    """
    if cs <= 0 or temperature <= 0:
        raise SizeError("capacitance and temperature must be positive")
    variance = 2 * BOLTZMANN * temperature / cs
    period, hold, ron = 1e-6, 0.5e-6, 1e3
    wc = 1 / (ron * cs)
    folded = aliased_density(2 * variance / wc, wc, period, hold, 1e3)
    return math.sqrt(variance), math.sqrt(folded)


def white_equivalent(sigma, sample_rate):
    """One-sided density at the input of a white sequence of rms sigma a sample at sample_rate, sqrt(2 sigma^2 / fs).

    The integrator reads its output once a cycle and sums every sample, so a sampled term counts at
    this density, not at the sample-and-hold view of the aliasing expression.
    """
    if sigma < 0 or sample_rate <= 0:
        raise SizeError("the rms must not be negative and the sample rate must be positive")
    return math.sqrt(2 * sigma ** 2 / sample_rate)


def noise_bandwidth(frequency, loop):
    """Noise bandwidth of the closed loop, the integral of |L/(1+L)|^2 df over the loop gain's curve.

    Below the first point the response is taken as flat from 0 Hz, and the curve must end well past
    the crossover.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop) or np.any(np.diff(frequency) <= 0):
        raise SizeError("the loop curve needs two or more points at rising frequencies")
    if not np.all(np.isfinite(loop)):
        raise SizeError("the loop curve has a point that is not finite")
    closed = np.abs(loop / (1 + loop)) ** 2
    if closed[-1] > 1e-3 * closed.max():
        raise SizeError(f"the loop curve ends at {frequency[-1]:.3g} Hz, before the closed loop has rolled off")
    return float(frequency[0] * closed[0] + np.sum((closed[1:] + closed[:-1]) / 2 * np.diff(frequency)))


def sampled_noise(cs, temperature, floor, bandwidth, density_1k, integrated, sample_rate=1e6, band=(10.0, 10e3)):
    """The macro's input noise terms, each an estimate from .noise and kT/C.

    floor is the OTA's white input density, bandwidth the phase-2 loop's noise bandwidth, and
    density_1k and integrated the OTA's .noise figures at 1 kHz and over the band. The floor is
    sampled at the end of each phase 2, so it enters the totals as a sampled term in place of its
    own direct part, while the OTA's flicker noise adds directly.
    """
    if floor <= 0 or bandwidth <= 0 or density_1k <= 0 or integrated <= 0:
        raise SizeError("the floor, bandwidth and OTA noise figures must be positive")
    ktc_rms, _ = sampled_ktc(cs, temperature)
    ota_rms = floor * math.sqrt(bandwidth)
    ktc_white = white_equivalent(ktc_rms, sample_rate)
    ota_white = white_equivalent(ota_rms, sample_rate)
    white = ktc_white ** 2 + ota_white ** 2
    width = band[1] - band[0]
    return {
        "ktc_rms": ktc_rms,
        "ktc_white": ktc_white,
        "ota_rms": ota_rms,
        "ota_white": ota_white,
        "total_1k": math.sqrt(max(density_1k ** 2 - floor ** 2, 0.0) + white),
        "total_integrated": math.sqrt(max(integrated ** 2 - floor ** 2 * width, 0.0) + white * width),
    }


# the hand-written netlist

def read_netlist(path=OTA_NETLIST):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizeError(f"missing netlist {path}")
    devices = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("x"):
            continue
        fields = line.split()
        params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        devices.append({"name": fields[0], "nodes": fields[1:fields.index(model)],
                        "model": model.replace("sky130_fd_pr__", ""),
                        "w": float(params.get("w", "nan")), "l": float(params.get("l", "nan"))})
    if not devices:
        raise SizeError(f"{path}: no devices")
    return devices


def role(name):
    for prefix, label in (("xm1_", "pair"), ("xm2_", "pair"), ("xm3", "load"), ("xm4", "load"),
                          ("xm5", "stage2"), ("xm6_", "stage2 load"), ("xmt_", "tail"),
                          ("xmb", "bias diode"), ("xcc", "cc"), ("xrz", "rz"),
                          ("xci", "chopper"), ("xcd", "chopper"), ("xcm", "chopper"),
                          ("xen", "power-down"), ("xh6", "power-down"), ("xhd", "power-down"), ("xpd", "power-down")):
        if name.startswith(prefix):
            return label
    return "other"


def group_sizes(devices):
    sizes = {}
    for device in devices:
        group = sizes.setdefault(role(device["name"]), {"model": device["model"], "w": 0.0,
                                                        "l": device["l"], "count": 0})
        group["w"] += device["w"] / 2 if role(device["name"]) in ("pair", "load") else device["w"]
        group["count"] += 1
    return sizes


# the ota's own operating point and noise

def ota_deck(devices):
    lines = ["* ota noise at 1 khz", spice_header(), f".include {OTA_NETLIST}", f".include {BIAS_NETLIST}",
             "vdd vdd 0 1.8", "vref refs 0 dc 0.6 ac 1", "rref refs inp 50",
             "xbias 0 vdd iota idac vdd 0 runhush_bias", "vidac vdd idac 0.6",
             "xota inp out out triml trimr iota vdd 0 vdd vdd 0 runhush_ota",
             "xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4", ".control", control_prelude().strip(), "op"]
    for device in devices:
        if not device["model"].startswith(("nfet", "pfet")):
            continue
        ref = f"@m.xota.{device['name']}.msky130_fd_pr__{device['model']}"
        lines.append(f"let idev = abs({ref}[id])")
        lines.append(f"let cdev = abs({ref}[cgg])")
        lines.append(f"echo dev {device['name']} $&idev $&cdev")
    lines += ["noise v(out) vref dec 1 1k 1k 1", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_ota(text):
    currents, capacitances, vectors = {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "dev":
            currents[fields[1]] = float(fields[2])
            capacitances[fields[1]] = float(fields[3])
            continue
        match = re.match(r"^(\S+)\s+=\s+(\S+)$", line.strip())
        if match:
            try:
                vectors[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if "inoise_spectrum" not in vectors or "onoise_spectrum" not in vectors or not currents:
        raise SizeError("ngspice .noise of the ota printed no spectrum")
    gain2 = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
    contributions = {}
    for name, value in vectors.items():
        match = re.match(r"^onoise\.m\.xota\.(x\w+)\.msky130_fd_pr__\w+\.(1overf|id)$", name)
        if match:
            contributions[match.group(1)] = contributions.get(match.group(1), 0.0) + value ** 2 / gain2
    return currents, capacitances, contributions, vectors["inoise_spectrum"] ** 2


def simulate_ota(devices, folder=BUILD):
    work = pathlib.Path(folder) / "ota_noise"
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "ota.sp"
    deck.write_text(ota_deck(devices))
    return parse_ota(run_ngspice(deck))


# the macro's sampled noise from the loop and noise benches

def wrdata_columns(path, count):
    """The y columns of an ngspice wrdata file of count vectors, with the shared scale first."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SizeError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 2:
        raise SizeError(f"{path}: expected {2 * count} columns and two or more rows, found {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def noise_floor(frequency, density, at=FLOOR_FREQUENCY):
    """The OTA's white input density, read at a frequency far above the flicker corner."""
    if not frequency[0] <= at <= frequency[-1]:
        raise SizeError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not reach {at:.3g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def phase2_loop(path):
    frequency, (gain_db, phase_deg, _, _) = wrdata_columns(path, 4)
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))


def bench_noise_runs(folder=BUILD):
    """The loop and noise benches at tt and 27 C on the schematic, for the sampled terms."""
    from runhush import model, trim

    work = pathlib.Path(folder) / "sampled"
    work.mkdir(parents=True, exist_ok=True)
    header = spice_header() + "\n.param vdd=1.8\n"
    cells = trim.leaf_cells()
    logs = {}
    for name in ("loop", "noise"):
        deck = work / f"{name}.sp"
        deck.write_text(model.bench_deck(ROOT / f"bench/{name}.sp", header, cells))
        logs[name] = run_ngspice(deck)
    figures = model.figures(logs["noise"], ["vn_1k_nv", "vn_int_uv"], "the noise bench")
    frequency, (density,) = wrdata_columns(work / "noise_spectrum.dat", 1)
    return {"floor": noise_floor(frequency, density), "bandwidth": noise_bandwidth(*phase2_loop(work / "loop_gain.dat")),
            "density_1k": figures["vn_1k_nv"] * 1e-9, "integrated": figures["vn_int_uv"] * 1e-6}


# per-device table

def predicted_contributions(devices, tables, currents):
    points = {}
    # the chopper and power-down switches sit off or in triode, outside the tables' sweep
    for device in devices:
        if device["name"] in currents and role(device["name"]) not in ("chopper", "power-down"):
            points[device["name"]] = tables[device["model"]].at(device["l"], device["w"], currents[device["name"]])
    gm1 = sum(point["gm"] for name, point in points.items() if name.startswith("xm2_"))
    gds_first = sum(point["gds"] for name, point in points.items() if name.startswith("xm2_")) + points["xm4"]["gds"]
    gain_first = gm1 / gds_first
    gm5 = points["xm5"]["gm"]
    weights = {}
    for name in points:
        group = role(name)
        if group in ("pair", "load"):
            weights[name] = 1 / gm1 ** 2
        elif group in ("stage2", "stage2 load"):
            weights[name] = 1 / (gain_first * gm5) ** 2
        else:
            weights[name] = 0.0
    rows = {}
    for name, point in points.items():
        rows[name] = {"flicker": point["sid_flicker"] * weights[name],
                      "thermal": point["sid_white"] * weights[name]}
    return rows, points, gm1, gain_first


def by_instance(rows):
    labels = {}
    for name in rows:
        label = re.sub(r"_\d+$", "_*", name)
        labels.setdefault(label, []).append(name)
    return dict(sorted(labels.items(), key=lambda item: -sum(rows[n]["flicker"] + rows[n]["thermal"] for n in item[1])))


def grouped(values):
    groups = {}
    for name, value in values.items():
        groups[role(name)] = groups.get(role(name), 0.0) + value
    return groups


# report

def report(tables, devices, ngspice_result, sampled=None):
    currents, capacitances, contributions, total_sim = ngspice_result
    rows, points, gm1, gain_first = predicted_contributions(devices, tables, currents)
    sizes = group_sizes(devices)

    tail = sum(currents[name] for name in currents if role(name) == "tail")
    stage2 = currents["xm5"]
    pair = tables[sizes["pair"]["model"]]
    load = tables[sizes["load"]["model"]]

    print("sizes: computed from the tables beside the netlist")
    pair_width = sizes["pair"]["w"]
    for _ in range(20):
        point = pair.at(sizes["pair"]["l"], pair_width, tail / 2)
        pair_width *= (2 * point["sid_flicker"] / point["gm"] ** 2) / TARGET["pair_flicker_v2"]
    point = pair.at(sizes["pair"]["l"], pair_width, tail / 2)
    print(f"  pair   W/L a side  computed {pair_width:7.1f}/{sizes['pair']['l']:g}  "
          f"netlist {sizes['pair']['w']:7.1f}/{sizes['pair']['l']:g}  (area for {TARGET['pair_flicker_v2'] * 1e18:.0f} nV^2/Hz)")
    chosen = None
    for length in sorted(load.by_length):
        width = load.width_for_gm_id(length, tail / 2, TARGET["load_gm_id"])
        term = 2 * load_term(load.at(length, width, tail / 2)["sid_flicker"], gm1)
        if chosen is None and term <= TARGET["load_flicker_v2"]:
            chosen = (width, length, term)
    if chosen is None:
        print(f"  load   no swept length meets {TARGET['load_flicker_v2'] * 1e18:.0f} nV^2/Hz at gm/ID {TARGET['load_gm_id']:g}")
    else:
        print(f"  load   W/L         computed {chosen[0]:7.1f}/{chosen[1]:g}  "
              f"netlist {sizes['load']['w']:7.1f}/{sizes['load']['l']:g}  (shortest swept length under "
              f"{TARGET['load_flicker_v2'] * 1e18:.0f} nV^2/Hz at gm/ID {TARGET['load_gm_id']:g})")
    width5 = sizes["load"]["w"] * (stage2 / (tail / 2)) * sizes["stage2"]["l"] / sizes["load"]["l"]
    print(f"  stage2 W/L         computed {width5:7.1f}/{sizes['stage2']['l']:g}  "
          f"netlist {sizes['stage2']['w']:7.1f}/{sizes['stage2']['l']:g}  (current density of the load)")
    cc_needed = gm1 / (2 * math.pi * TARGET["gbw_hz"])
    cc_side = math.sqrt(cc_needed / MIM_F_PER_UM2)
    cc_netlist = next(d for d in devices if d["name"] == "xcc")
    cc_value = cc_netlist["w"] * cc_netlist["l"] * MIM_F_PER_UM2
    print(f"  cc     side        computed {cc_side:7.1f}     netlist {cc_netlist['w']:7.1f}  "
          f"(gbw {TARGET['gbw_hz'] / 1e6:g} MHz with gm1 {gm1 * 1e6:.0f} uS)")

    print()
    print("input-referred noise at 1 kHz, nV^2/Hz: tables (gain-weighted) beside ngspice .noise")
    print(f"  {'device':10s} {'role':12s} {'flicker':>9s} {'thermal':>9s} {'tables':>9s} {'ngspice':>9s}")
    for label, members in by_instance(rows).items():
        flicker = sum(rows[n]["flicker"] for n in members)
        thermal = sum(rows[n]["thermal"] for n in members)
        simulated_sum = sum(contributions.get(n, 0.0) for n in members)
        if flicker + thermal < 1e-20 and simulated_sum < 1e-20:
            continue
        print(f"  {label:10s} {role(members[0]):12s} {flicker * 1e18:9.1f} {thermal * 1e18:9.1f} "
              f"{(flicker + thermal) * 1e18:9.1f} {simulated_sum * 1e18:9.1f}")
    predicted = grouped({name: row["flicker"] + row["thermal"] for name, row in rows.items()})
    simulated = grouped(contributions)
    for group in ("pair", "load", "stage2", "stage2 load", "tail", "bias diode"):
        print(f"  {'all':10s} {group:12s} {'':9s} {'':9s} {predicted.get(group, 0) * 1e18:9.1f} "
              f"{simulated.get(group, 0) * 1e18:9.1f}")
    total_predicted = sum(predicted.values())
    print(f"  total, ota devices {total_predicted * 1e18:9.1f} tables, {sum(simulated.values()) * 1e18:9.1f} ngspice; "
          f"whole deck {total_sim * 1e18:.1f} ({math.sqrt(total_sim) * 1e9:.1f} nV/rtHz)")
    ratio = paper_load_ratio(1.0, sizes["pair"]["l"], sizes["load"]["l"])
    pair_flicker = sum(rows[n]["flicker"] for n in rows if role(n) == "pair")
    load_flicker = sum(rows[n]["flicker"] for n in rows if role(n) == "load")
    print(f"  load over pair flicker: paper's rule (factor 1) {ratio:.3f}, S_id3/gm1^2 {load_flicker / pair_flicker:.3f}")

    print()
    mirror_c = capacitances["xm3"] + capacitances["xm4"]
    gm3 = points["xm3"]["gm"]
    f_mirror = gm3 / (2 * math.pi * mirror_c)
    gbw = gm1 / (2 * math.pi * cc_value)
    c_in = sum(capacitances[n] for n in capacitances if n.startswith("xm2_"))
    beta = TARGET["cf_f"] / (TARGET["cf_f"] + TARGET["cs_f"] + c_in)
    print(f"mirror pole {f_mirror / 1e6:.1f} MHz (zero at {2 * f_mirror / 1e6:.1f} MHz), gate load only; "
          f"crossovers reset {gbw / 1e6:.1f} MHz, phase 2 {beta * gbw / 1e6:.1f} MHz (beta {beta:.2f})")
    print(f"budget: first stage {tail * 1e6:.1f} uA, load length {sizes['load']['l']:g} um, "
          f"cc {cc_value * 1e12:.2f} pF, second stage {stage2 * 1e6:.1f} uA; first-stage gain {gain_first:.0f}")

    print()
    cs = TARGET["cs_f"]
    rms, folded = sampled_ktc(cs, 300.15)
    print(f"sampled kT/C, an estimate: 2kT/Cs = {rms * 1e6:.1f} uVrms a sample (Cs 4 pF); sample-and-hold view, "
          f"folded by the first-order aliasing expression (T 1 us, hold 0.5 us, switch 1 kOhm, wcT "
          f"{1e-6 / (1e3 * cs):.0f}), {folded * 1e9:.1f} nV/rtHz at 1 kHz")
    if sampled is not None:
        terms = sampled_noise(cs, 300.15, sampled["floor"], sampled["bandwidth"], sampled["density_1k"],
                              sampled["integrated"], SAMPLE_RATE)
        print("macro input noise, estimates from .noise and kT/C (loop and noise benches at tt, 27 C, schematic):")
        print(f"  kT/C           {terms['ktc_rms'] * 1e6:6.1f} uVrms a sample, white equivalent sqrt(2 sigma^2/fs) "
              f"{terms['ktc_white'] * 1e9:.1f} nV/rtHz")
        print(f"  OTA broadband  floor {sampled['floor'] * 1e9:.1f} nV/rtHz at {FLOOR_FREQUENCY / 1e6:g} MHz over the "
              f"phase-2 loop's noise bandwidth {sampled['bandwidth'] / 1e6:.2f} MHz: {terms['ota_rms'] * 1e6:.1f} uVrms "
              f"a sample, white equivalent {terms['ota_white'] * 1e9:.1f} nV/rtHz")
        print(f"  total          {terms['total_1k'] * 1e9:.1f} nV/rtHz at 1 kHz, {terms['total_integrated'] * 1e6:.2f} "
              f"uVrms from 10 Hz to 10 kHz, beside the OTA's .noise of {sampled['density_1k'] * 1e9:.1f} nV/rtHz and "
              f"{sampled['integrated'] * 1e6:.2f} uVrms (the headline)")
    return rows, contributions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m runhush.size")
    parser.add_argument("--reuse", action="store_true", help="read the tables in build/size instead of sweeping")
    args = parser.parse_args(argv)

    devices = read_netlist()
    used = sorted({d["model"] for d in devices if d["model"].startswith(("nfet", "pfet"))})
    flavours = sorted(set(FLAVOURS) | set(used))
    tables = {}
    for flavour in flavours:
        lengths = sorted(set(SWEEP_LENGTHS.get(flavour, [])) | {d["l"] for d in devices if d["model"] == flavour})
        if args.reuse:
            table = load_table(BUILD / f"{flavour}.csv")
        else:
            table = sweep_flavour(flavour, lengths)
        tables[flavour] = Device(table)
        print(f"table {BUILD / (flavour + '.csv')}: {len(table)} points")
    report(tables, devices, simulate_ota(devices), bench_noise_runs())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizeError as error:
        print(f"size: {error}", file=sys.stderr)
        sys.exit(1)
