import argparse
import math
import re
import sys
from pathlib import Path

# every mos flavour of the kit's continuous models has one bin from 7 to 1010 um; pieces stop
# short of its top so that the effective width stays inside it
WIDE_BIN = 7.0
PIECE_LIMIT = 1000.0
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


class Finger:
    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        drain, gate, source, self.bulk = words[1:5]
        self.model = words[5]
        params = {}
        for word in words[6:]:
            key, separator, text = word.partition("=")
            if not separator:
                raise ValueError(f"unparsed device parameter {word!r} in: {line}")
            if key.lower() in params:
                raise ValueError(f"device parameter {key} given twice in: {line}")
            params[key.lower()] = value(text)
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"device without {key}: {line}")
        if "m" in params or "mult" in params or "nf" in params:
            raise ValueError(f"device with a multiplier: {line}")
        self.w, self.l = params["w"], params["l"]
        self.gate = gate
        # source and drain in a fixed order, with their junctions
        if drain <= source:
            self.ends = (drain, source)
            self.junctions = (params.get("ad", 0.0), params.get("pd", 0.0), params.get("as", 0.0), params.get("ps", 0.0))
        else:
            self.ends = (source, drain)
            self.junctions = (params.get("as", 0.0), params.get("ps", 0.0), params.get("ad", 0.0), params.get("pd", 0.0))

    def key(self):
        return (self.model, self.ends, self.gate, self.bulk, round(self.l, 6), round(self.w, 6))


def pieces(fingers):
    width = fingers[0].w
    if width < WIDE_BIN:
        return [[finger] for finger in fingers]
    per_piece = max(1, int(PIECE_LIMIT // width))
    count = math.ceil(len(fingers) / per_piece)
    share, extra = divmod(len(fingers), count)
    groups, start = [], 0
    for index in range(count):
        size = share + (1 if index < extra else 0)
        groups.append(fingers[start:start + size])
        start += size
    return groups


def device_line(name, group):
    first = group[0]
    width = sum(finger.w for finger in group)
    ad, pd, area_s, ps = (sum(finger.junctions[i] for finger in group) for i in range(4))
    drain, source = first.ends
    return (f"{name} {drain} {first.gate} {source} {first.bulk} {first.model} "
            f"ad={ad:.6g} pd={pd:.6g} as={area_s:.6g} ps={ps:.6g} w={width:.6g} l={first.l:.6g}")


def merge(text, source_name="Magic's netlist"):
    lines = logical_lines(text)
    head, tail, groups, order = [], [], {}, []
    devices = 0
    inside = False
    for line in lines:
        words = line.split()
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt")
            inside = True
            head.append(line)
            continue
        if lower.startswith(".ends"):
            inside = False
            tail.append(line)
            continue
        if inside and words and words[0][0] in "Xx" and len(words) > 5 and MOS.match(words[5]):
            finger = Finger(line)
            devices += 1
            # a dummy with every terminal on one net carries no current and loads no node
            if len({*finger.ends, finger.gate, finger.bulk}) == 1:
                continue
            if finger.key() not in groups:
                groups[finger.key()] = []
                order.append(finger.key())
            groups[finger.key()].append(finger)
        elif inside:
            tail.append(line)
        elif not line.startswith("*") and line.strip():
            head.append(line)
    if not devices:
        raise ValueError("no MOS device found")
    if inside or not tail or not tail[-1].lower().startswith(".ends"):
        raise ValueError("netlist without its .ends")

    merged = []
    for key in order:
        for group in pieces(groups[key]):
            merged.append(device_line(f"Xm{len(merged)}", group))
    out = [f"* written by runhush/merge.py from {source_name}: parallel fingers of {WIDE_BIN:g} um or more with the same",
           f"* terminals, flavour, width and length summed in pieces of at most {PIECE_LIMIT:g} um, and dummies with every",
           f"* terminal on one net left out; {devices} devices became {len(merged)}"]
    out += head + merged + tail
    return "\n".join(out) + "\n", devices, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m runhush.merge")
    parser.add_argument("extracted", type=Path, help="Magic's netlist of one cell")
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.extracted.read_text(), str(args.extracted))
    except (OSError, ValueError) as error:
        print(f"merge: {args.extracted}: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(text)
    print(f"{args.merged}: {before} devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
