import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "polyres": (66, 13),
    "rpm": (86, 20),
}

# row geometry
CONTACTED = 0.5        # source or drain strip between gates
ISLAND_GAP = 0.4       # diffusion break before a dummy of its own
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STRIPE = 0.29          # met1 over a source or drain
TAP = 0.5
RING_MARGIN = 0.5
BAR_MARGIN = 0.5
ROW_MARGIN = 1.0
REGION_GAP = 2.5
TRUNK = 0.6
TRUNK_PITCH = 2.0


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, net, x0, y0, x1, y1):
        number = LAYERS[layer][0]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=16))
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=5))


# row coordinates: diffusion from y = 0 to the finger width, gates contacted below
class Frame:
    def __init__(self, canvas, base, flip):
        self.canvas = canvas
        self.base = base
        self.sign = -1 if flip else 1

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def square(self, layer, x, y, size):
        self.canvas.square(layer, x, self.y(y), size)


def spread(start, stop, size, pitch):
    count = int((stop - start - size) / pitch + 1e-9) + 1
    offset = (stop - start - size - (count - 1) * pitch) / 2
    return [start + offset + size / 2 + i * pitch for i in range(count)]


# a dummy at each end, on diffusion of its own where the end strip is not on the rail
def with_dummies(strips, gates, rail):
    strips, gates = list(strips), list(gates)
    left, right = [], []
    if strips[0] == rail:
        strips, gates = [rail] + strips, [rail] + gates
    else:
        left = [([rail, rail], [rail])]
    if strips[-1] == rail:
        strips, gates = strips + [rail], gates + [rail]
    else:
        right = [([rail, rail], [rail])]
    return left + [(strips, gates)] + right


# fingers in pairs that share a drain
def units(pattern, source, drain, gate):
    strips, gates = [source], []
    for unit in pattern:
        strips += [drain[unit], source]
        gates += [gate[unit], gate[unit]]
    return strips, gates


# units of two fingers in each row
def per_row(size):
    fingers, rows = size[2], size[3]
    assert fingers % (2 * rows) == 0
    return fingers // (2 * rows)


def centroid_pattern(count, swap):
    first, second = ("B", "A") if swap else ("A", "B")
    return [first if i % 4 in (0, 3) else second for i in range(count)]


class Row:
    # lengths gives each island its own gate length; strips of a net in bare get no contact
    # and no track; a tuple in strip_tracks puts nets of disjoint reach on one track level
    def __init__(self, kind, size, islands, strip_tracks, gate_tracks, lvt=True, lengths=None, bare=(), pads=False):
        self.kind = kind
        self.lvt = lvt
        self.pads = pads
        self.width, self.length = size[0], size[1]
        self.islands = islands
        self.strip_tracks = strip_tracks
        self.gate_tracks = gate_tracks
        self.lengths = list(lengths) if lengths else [self.length] * len(islands)
        self.bare = set(bare)
        self.span = sum(len(gates) * (length + CONTACTED) + CONTACTED
                        for (_, gates), length in zip(islands, self.lengths))
        self.span += ISLAND_GAP * (len(islands) - 1)

    def extent(self):
        below = 0.7 + TRACK_PITCH * len(self.gate_tracks)
        above = 0.4 + TRACK_PITCH * len(self.strip_tracks)
        return below, above

    def draw(self, canvas, x0, y0, flip):
        below, above = self.extent()
        width, length = self.width, self.length
        frame = Frame(canvas, y0 + above + width if flip else y0 + below, flip)
        strip_y = {net: width + 0.8 + TRACK_PITCH * i for i, level in enumerate(self.strip_tracks)
                   for net in ((level,) if isinstance(level, str) else level)}
        gate_y = {net: -1.1 - TRACK_PITCH * i for i, net in enumerate(self.gate_tracks)}
        reach = {}
        implant = "psdm" if self.kind == "p" else "nsdm"

        x = x0
        for (strips, gates), length in zip(self.islands, self.lengths):
            island_x0 = x
            for index, net in enumerate(strips):
                centre = x + CONTACTED / 2
                if net not in self.bare:
                    for y in spread(0.12, width - 0.12, 0.17, 0.34):
                        frame.square("licon", centre, y, 0.17)
                    frame.rect("li", centre - 0.125, 0.04, centre + 0.125, width - 0.04)
                    contacts = spread(0.04, width - 0.04, 0.17, 0.36)
                    for y in contacts:
                        frame.square("mcon", centre, y, 0.17)
                    track = strip_y[net]
                    frame.rect("met1", centre - STRIPE / 2, contacts[0] - 0.145, centre + STRIPE / 2, track + 0.16)
                    frame.square("via1", centre, track, 0.15)
                    reach.setdefault(("strip", net), []).append(centre)
                x += CONTACTED
                if index == len(gates):
                    break
                gate = gates[index]
                frame.rect("poly", x, -0.55, x + length, width + 0.13)
                centre = x + length / 2
                # a gate shorter than its contact gets a poly pad around the contact
                if self.pads:
                    frame.rect("poly", centre - 0.135, -0.55, centre + 0.135, -0.22)
                cuts = spread(x + 0.08, x + length - 0.08, 0.17, 0.34)
                for cx in cuts:
                    frame.square("licon", cx, -0.385, 0.17)
                frame.rect("li", cuts[0] - 0.165, -0.47, cuts[-1] + 0.165, -0.30)
                frame.square("mcon", centre, -0.385, 0.17)
                track = gate_y[gate]
                frame.rect("met1", centre - STRIPE / 2, -0.27, centre + STRIPE / 2, track - 0.16)
                frame.square("via1", centre, track, 0.15)
                reach.setdefault(("gate", gate), []).append(centre)
                x += length
            frame.rect("diff", island_x0, 0, x, width)
            x += ISLAND_GAP
        x1 = x - ISLAND_GAP

        frame.rect(implant, x0 - 0.125, -0.125, x1 + 0.125, width + 0.125)
        if self.lvt:
            frame.rect("lvtn", x0 - 0.18, -0.18, x1 + 0.18, width + 0.18)
        frame.rect("npc", x0, -0.57, x1, -0.20)

        tracks = []
        for (side, net), xs in reach.items():
            local = strip_y[net] if side == "strip" else gate_y[net]
            tracks.append(Track(net, frame.y(local), min(xs) - 0.3, max(xs) + 0.3))
        band = sorted((frame.y(0), frame.y(width)))
        return tracks, band, y0 + below + width + above


class Track:
    def __init__(self, net, y, x0, x1):
        self.net, self.y, self.x0, self.x1 = net, y, x0, x1
        self.vias = []

    def reach(self, x):
        self.x0, self.x1 = min(self.x0, x - 0.3), max(self.x1, x + 0.3)


# rows stacked inside one tap ring, with a tap bar between rows
class Region:
    def __init__(self, kind, rows, rail):
        self.kind, self.rows, self.rail = kind, rows, rail
        self.inner_width = max(row.span for row, _ in rows) + 2 * ROW_MARGIN
        height = 2 * RING_MARGIN + (len(rows) - 1) * (2 * BAR_MARGIN + TAP)
        for row, _ in rows:
            below, above = row.extent()
            height += below + row.width + above
        self.inner_height = height

    def outer(self):
        return self.inner_width + 2 * TAP, self.inner_height + 2 * TAP

    def draw(self, canvas, x0, y0):
        self.x_in0, self.y_in0 = x0 + TAP, y0 + TAP
        self.x_in1 = self.x_in0 + self.inner_width
        self.y_in1 = self.y_in0 + self.inner_height
        self.tracks, self.bands = [], []
        y = self.y_in0 + RING_MARGIN
        bars = []
        for index, (row, flip) in enumerate(self.rows):
            if index:
                bars.append(y + BAR_MARGIN)
                y += 2 * BAR_MARGIN + TAP
            row_x0 = self.x_in0 + (self.inner_width - row.span) / 2
            tracks, band, y = row.draw(canvas, row_x0, y, flip)
            self.tracks += tracks
            self.bands.append(band)

        tap_implant = "nsdm" if self.kind == "p" else "psdm"
        xa, xb = self.x_in0 - TAP, self.x_in1 + TAP
        ya, yb = self.y_in0 - TAP, self.y_in1 + TAP
        sides = [(xa, ya, xb, self.y_in0), (xa, self.y_in1, xb, yb),
                 (xa, self.y_in0, self.x_in0, self.y_in1), (self.x_in1, self.y_in0, xb, self.y_in1)]
        for bar in bars:
            sides.append((self.x_in0, bar, self.x_in1, bar + TAP))
        for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
            canvas.rect("tap", sx0, sy0, sx1, sy1)
            canvas.rect(tap_implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
            horizontal = sx1 - sx0 > sy1 - sy0
            ring = index < 4
            if horizontal:
                yc = (sy0 + sy1) / 2
                start = sx0 if ring else sx0 - TAP
                stop = sx1 if ring else sx1 + TAP
                canvas.rect("li", start + 0.085, yc - 0.165, stop - 0.085, yc + 0.165)
                for xc in spread(start + 0.085, stop - 0.085, 0.17, 0.5):
                    if ring or self.x_in0 + 0.3 < xc < self.x_in1 - 0.3:
                        canvas.square("licon", xc, yc, 0.17)
                    if ring:
                        canvas.square("mcon", xc, yc, 0.17)
                if ring:
                    canvas.rect("met1", sx0, yc - 0.2, sx1, yc + 0.2)
            else:
                xc = (sx0 + sx1) / 2
                canvas.rect("li", xc - 0.165, sy0 - TAP, xc + 0.165, sy1 + TAP)
                canvas.rect("met1", xc - 0.2, sy0 - TAP, xc + 0.2, sy1 + TAP)
                for yc in spread(sy0 + 0.25, sy1 - 0.25, 0.17, 0.5):
                    canvas.square("licon", xc, yc, 0.17)
                    canvas.square("mcon", xc, yc, 0.17)
        if self.kind == "p":
            canvas.rect("nwell", xa - 0.3, ya - 0.3, xb + 0.3, yb + 0.3)

        self.left = self.x_in0 - TAP / 2
        self.right = self.x_in1 + TAP / 2
        for track in self.tracks:
            if track.net == self.rail:
                track.reach(self.left)
                track.reach(self.right)
                track.vias.append(("via1", self.left))
                track.vias.append(("via1", self.right))

    def track(self, net):
        return [track for track in self.tracks if track.net == net]


def trunk(canvas, x, tracks, extra=()):
    ys = [track.y for track in tracks] + list(extra)
    landed = []
    for track in sorted(tracks, key=lambda track: track.y):
        track.reach(x)
        # tracks of two regions can meet the trunk almost level, so they share one via
        # and a patch that closes the gap between them
        near = [y for y in landed if abs(track.y - y) < 0.8]
        if near:
            canvas.rect("met2", x - 0.3, near[0], x + 0.3, track.y)
            continue
        track.vias.append(("via2", x))
        landed.append(track.y)
    canvas.rect("met3", x - TRUNK / 2, min(ys) - 0.4, x + TRUNK / 2, max(ys) + 0.4)
    return min(ys) - 0.4, max(ys) + 0.4


def draw_tracks(canvas, regions):
    for region in regions:
        for track in region.tracks:
            canvas.rect("met2", track.x0, track.y - TRACK_WIDTH / 2, track.x1, track.y + TRACK_WIDTH / 2)
            for via, x in track.vias:
                canvas.square(via, x, track.y, 0.15 if via == "via1" else 0.2)


def draw_mim(canvas, x0, y0, width, length):
    canvas.rect("capm", x0, y0, x0 + width, y0 + length)
    canvas.rect("met3", x0 - 0.5, y0 - 0.5, x0 + width + 0.5, y0 + length + 0.5)
    canvas.rect("met4", x0, y0, x0 + width, y0 + length)
    for x in spread(x0 + 0.5, x0 + width - 0.5, 0.2, 0.4):
        for y in spread(y0 + 0.5, y0 + length - 0.5, 0.2, 0.4):
            canvas.square("via3", x, y, 0.2)


# res_high_po along x from x0 with heads of 2 um
def draw_resistor(canvas, x0, yc, width, length):
    head = 2.0
    body0, body1 = x0 + head + 0.08, x0 + head + 0.08 + length
    xa, xb = x0, body1 + head + 0.08
    ya, yb = yc - width / 2, yc + width / 2
    canvas.rect("poly", xa, ya, xb, yb)
    canvas.rect("polyres", body0, ya, body1, yb)
    canvas.rect("rpm", xa - 0.2, ya - 0.2, xb + 0.2, yb + 0.2)
    canvas.rect("psdm", xa - 0.11, ya - 0.11, xb + 0.11, yb + 0.11)
    canvas.rect("npc", xa - 0.095, ya - 0.095, xb + 0.095, yb + 0.095)
    slots = spread(ya + 0.08, yb - 0.08, 0.19, 0.71)
    centres = []
    for s0, s1 in ((body0 - head, body0), (body1, body1 + head)):
        for ys in slots:
            canvas.rect("licon", s0, ys - 0.095, s1, ys + 0.095)
        l0, l1 = (xa, body0 + 0.08) if s0 < body0 else (body1 - 0.08, xb)
        canvas.rect("li", l0, ya, l1, yb)
        cx = spread(s0, s1, 0.17, 0.36)
        cy = spread(ya + 0.08, yb - 0.08, 0.17, 0.36)
        for x in cx:
            for y in cy:
                canvas.square("mcon", x, y, 0.17)
        canvas.rect("met1", cx[0] - 0.145, cy[0] - 0.145, cx[-1] + 0.145, cy[-1] + 0.145)
        centres.append((s0 + s1) / 2)
    return centres


def via_stack(canvas, x, y, top):
    layers = ["met1", "met2", "met3", "met4"]
    for index, via in enumerate(["via1", "via2", "via3"]):
        if layers.index(top) <= index:
            break
        canvas.square(via, x, y, 0.15 if via == "via1" else 0.2)
        canvas.rect(layers[index + 1], x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    canvas.rect("met1", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


# supply ports on the top or bottom bar of a region's tap ring
def ring_pins(canvas, top_region, top_net, bottom_region, bottom_net):
    y = top_region.y_in1 + TAP / 2
    canvas.pin("met1", top_net, top_region.left + 2, y - 0.2, top_region.left + 4, y + 0.2)
    y = bottom_region.y_in0 - TAP / 2
    canvas.pin("met1", bottom_net, bottom_region.left + 2, y - 0.2, bottom_region.left + 4, y + 0.2)


def write(build, cell):
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{cell}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)
