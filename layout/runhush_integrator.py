import gdstk

from draw import (REGION_GAP, TAP, TRUNK, TRUNK_PITCH, Canvas, Region, Row, draw_mim, draw_tracks, ring_pins,
                  spread, trunk, via_stack, write)

# capacitor array, rows from the top: Cs (S) and Cf (F) in common centroid inside a ring of dummies (D)
UNIT = 22.2
GAP_X = 4.4
GAP_Y = 5.0
ARRAY = [
    "DDDDDD",
    "DSFFSD",
    "DFSSFD",
    "DDDDDD",
]
PLATES = {"S": ("b", "a"), "F": ("INN", "OUT"), "D": ("VSS", "VSS")}   # top, bottom
TOP_LINES = ["b", "INN", "b"]                   # met4, between rows
BOTTOM_LINES = ["a", "OUT", "a", "OUT", "a"]    # met3, between columns

# switches: finger width and length of each row; every finger stays in the model's width bin
# of its schematic device, except s5, whose fingers match its dummy's
TG_N = (6.0, 0.15)      # s1, s3, s4
S2_N = (10.0, 0.15)
TG_P = (12.0, 0.35)     # s1 in the vdd well, s3 and s4 in the vref well
S2_P = (10.0, 0.35)     # two fingers
RESET = (5.0, 0.15)     # s5 two fingers, its dummy one
CLOCKS = ["P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB", "RS", "RSB"]

PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y
LINE = 1.0
STUB = 2.0
TIE = 1.4       # a dummy's plates meet this far outside its capm
TIE_SPAN = 4.0


def origin(row, col):
    return col * PITCH_X, (len(ARRAY) - 1 - row) * PITCH_Y


def centre(row, col):
    x0, y0 = origin(row, col)
    return x0 + UNIT / 2, y0 + UNIT / 2


def row_line(index):
    return origin(index + 1, 0)[1] + UNIT + GAP_Y / 2


def column_line(index):
    return index * PITCH_X + UNIT + GAP_X / 2


def via3_array(canvas, x0, y0, x1, y1):
    for x in spread(x0, x1, 0.2, 0.4):
        for y in spread(y0, y1, 0.2, 0.4):
            canvas.square("via3", x, y, 0.2)


# a dummy's top plate meets its bottom plate on one side, outside the capm
def tie(canvas, row, col, side):
    x0, y0 = origin(row, col)
    xc, yc = centre(row, col)
    half = TIE_SPAN / 2
    sign = 1 if side in ("up", "right") else -1
    if side in ("up", "down"):
        edge = y0 + UNIT if sign > 0 else y0
        box = (xc - half, edge, xc + half, edge + sign * TIE)
        cuts = [(x, edge + sign * 0.9) for x in spread(xc - half + 0.1, xc + half - 0.1, 0.2, 0.4)]
    else:
        edge = x0 + UNIT if sign > 0 else x0
        box = (edge, yc - half, edge + sign * TIE, yc + half)
        cuts = [(edge + sign * 0.9, y) for y in spread(yc - half + 0.1, yc + half - 0.1, 0.2, 0.4)]
    canvas.rect("met3", *box)
    canvas.rect("met4", *box)
    for x, y in cuts:
        canvas.square("via3", x, y, 0.2)


def draw_array(canvas):
    rows, cols = len(ARRAY), len(ARRAY[0])
    top_reach = {index: [] for index in range(rows - 1)}
    bottom_reach = {index: [] for index in range(cols - 1)}
    for row, line in enumerate(ARRAY):
        for col, role in enumerate(line):
            x0, y0 = origin(row, col)
            xc, yc = centre(row, col)
            draw_mim(canvas, x0, y0, UNIT, UNIT)
            ring = row in (0, rows - 1) or col in (0, cols - 1)
            assert role == "D" or not ring

            if role == "D":
                if row in (0, rows - 1) or not ring:
                    side = "up" if row < rows / 2 else "down"
                else:
                    side = "left" if col == 0 else "right"
                tie(canvas, row, col, side)
                # inside the ring, the bottom plate reaches the ring unit beyond the row channel
                if not ring:
                    assert row in (1, rows - 2)
                    far = centre(row - 1 if side == "up" else row + 1, col)[1]
                    canvas.rect("met3", xc - TIE_SPAN / 2, yc, xc + TIE_SPAN / 2, far)
                continue

            # top plate down or up into the row channel that carries its net
            top, bottom = PLATES[role]
            channel = [index for index in (row - 1, row) if TOP_LINES[index] == top]
            assert len(channel) == 1
            y = row_line(channel[0])
            edge = y0 + UNIT if channel[0] == row - 1 else y0
            reach = y + LINE / 2 if edge > y else y - LINE / 2
            canvas.rect("met4", xc - STUB / 2, edge, xc + STUB / 2, reach)
            top_reach[channel[0]].append(xc)

            # bottom plate left or right into the column channel that carries its net
            channel = [index for index in (col - 1, col) if BOTTOM_LINES[index] == bottom]
            assert len(channel) == 1
            x = column_line(channel[0])
            edge = x0 + UNIT + 0.5 if x > xc else x0 - 0.5
            canvas.rect("met3", edge, yc - STUB / 2, x, yc + STUB / 2)
            bottom_reach[channel[0]].append(yc)

    # ring: top plates joined along the top, bottom and left sides, bottom plates up the right
    for row in (0, rows - 1):
        yc = centre(row, 0)[1]
        for col in range(cols - 1):
            canvas.rect("met4", origin(row, col)[0] + UNIT, yc - STUB / 2, origin(row, col + 1)[0], yc + STUB / 2)
    for col, layer in ((0, "met4"), (cols - 1, "met3")):
        xc = centre(0, col)[0]
        for row in range(rows - 1):
            canvas.rect(layer, xc - STUB / 2, origin(row + 1, col)[1] + UNIT, xc + STUB / 2, origin(row, col)[1])
    return top_reach, bottom_reach


# islands of a row with a dummy at each end
def islands(groups, rail):
    dummy = ([rail, rail], [rail])
    result = [dummy]
    for strips, gates in groups:
        result += [(strips, gates), dummy]
    return result


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("runhush_integrator")
    canvas = Canvas(cell)

    top_reach, bottom_reach = draw_array(canvas)
    rows, cols = len(ARRAY), len(ARRAY[0])
    array_right = (cols - 1) * PITCH_X + UNIT
    array_top = (rows - 1) * PITCH_Y + UNIT

    # switch rows: s4 and s3 share b, s5 sits astride its dummy
    tg_n = Row("n", TG_N, islands([(["INN", "b", "VREF"], ["P2E", "P1E"]), (["a", "VIN"], ["P1"])], "VSS"),
               ["INN", "b", "VREF", "a", "VIN", "VSS"], ["P2E", "P1E", "P1", "VSS"], pads=True)
    s2_n = Row("n", S2_N, islands([(["VREF", "a"], ["P2"])], "VSS"), ["VREF", "a", "VSS"], ["P2", "VSS"], pads=True)
    reset = Row("n", RESET, islands([(["OUT", "INN", "INN", "OUT"], ["RS", "RSB", "RS"])], "VSS"),
                ["INN", "OUT", "VSS"], ["RS", "RSB", "VSS"], pads=True)
    tg_p = Row("p", TG_P, islands([(["INN", "b", "VREF"], ["P2EB", "P1EB"])], "VREF"),
               ["INN", "b", "VREF"], ["P2EB", "P1EB", "VREF"])
    s1_p = Row("p", TG_P, islands([(["a", "VIN"], ["P1B"])], "VDD"), ["a", "VIN", "VDD"], ["P1B", "VDD"])
    s2_p = Row("p", S2_P, islands([(["VREF", "a", "VREF"], ["P2B", "P2B"])], "VDD"), ["VREF", "a", "VDD"], ["P2B", "VDD"])

    # the p-halves of s3 and s4 sit in a well on VREF, so that supply ripple does not reach INN
    # through their drain-to-well capacitance
    nmos = Region("n", [(reset, True), (s2_n, True), (tg_n, False)], "VSS")
    pmos_vref = Region("p", [(tg_p, True)], "VREF")
    pmos = Region("p", [(s1_p, True), (s2_p, False)], "VDD")
    regions = [nmos, pmos_vref, pmos]

    # regions stacked beside the array, the two that carry INN centred on the INN line and clear
    # of the ring's vss wire below
    x_b = array_right + 3.0
    x_inn = x_b + TRUNK_PITCH
    x_region = x_inn + 1.7
    height = nmos.outer()[1] + REGION_GAP + pmos_vref.outer()[1]
    y_vss = centre(rows - 1, cols - 1)[1]
    y_region = max(row_line(1) - height / 2, y_vss + STUB / 2 + 2.0)
    y = y_region
    for region in regions:
        region.draw(canvas, x_region, y)
        y += region.outer()[1] + REGION_GAP
    region_right = x_region + max(region.outer()[0] for region in regions)
    x_a, x_vref, x_vin, x_out = (region_right + 2.0 + TRUNK_PITCH * i for i in range(4))
    x_pins = x_out + 2.0

    # buses outside the ring: a above, OUT below
    y_a = array_top + TIE + 1.3
    y_out = -TIE - 1.3

    # INN: one met4 line from the array to its spine beside the switches
    canvas.rect("met4", min(top_reach[1]) - STUB / 2, row_line(1) - LINE / 2, x_inn + 0.5, row_line(1) + LINE / 2)
    via3_array(canvas, x_inn - 0.2, row_line(1) - 0.4, x_inn + 0.2, row_line(1) + 0.4)
    inn = trunk(canvas, x_inn, nmos.track("INN") + pmos_vref.track("INN"), [row_line(1)])

    # b: the lines above and below the inner rows meet at their trunk
    for index in (0, 2):
        y = row_line(index)
        canvas.rect("met4", min(top_reach[index]) - STUB / 2, y - LINE / 2, x_b + 0.5, y + LINE / 2)
        via3_array(canvas, x_b - 0.2, y - 0.4, x_b + 0.2, y + 0.4)
    trunk(canvas, x_b, nmos.track("b") + pmos_vref.track("b"), [row_line(0), row_line(2)])

    # bottom-plate lines and their buses
    for index, ys in bottom_reach.items():
        if not ys:
            continue
        x = column_line(index)
        if BOTTOM_LINES[index] == "a":
            canvas.rect("met3", x - LINE / 2, min(ys) - STUB / 2, x + LINE / 2, y_a + LINE / 2)
        else:
            canvas.rect("met3", x - LINE / 2, y_out - LINE / 2, x + LINE / 2, max(ys) + STUB / 2)
    canvas.rect("met3", column_line(0) - LINE / 2, y_a - LINE / 2, x_a + TRUNK / 2, y_a + LINE / 2)
    canvas.rect("met3", column_line(1) - LINE / 2, y_out - LINE / 2, x_out + TRUNK / 2, y_out + LINE / 2)

    # trunks on the far side of the switches
    trunk(canvas, x_a, nmos.track("a") + pmos.track("a"), [y_a])
    vref = trunk(canvas, x_vref, nmos.track("VREF") + pmos_vref.track("VREF") + pmos.track("VREF"))
    vin = trunk(canvas, x_vin, nmos.track("VIN") + pmos.track("VIN"))
    out = trunk(canvas, x_out, nmos.track("OUT"), [y_out])

    # clock tracks out to their pins
    ends = []
    for net in CLOCKS:
        for region in regions:
            for track in region.track(net):
                track.reach(x_pins)
                ends.append((net, track.y))
    draw_tracks(canvas, regions)
    for net, y in ends:
        canvas.pin("met2", net, x_pins - 0.3, y - 0.2, x_pins + 0.3, y + 0.2)

    # array ring to the nmos ring
    x_vss = x_region + 3.0
    y_ring = y_region + TAP / 2
    canvas.rect("met3", array_right + 0.5, y_vss - STUB / 2, x_vss + 0.4, y_vss + STUB / 2)
    canvas.rect("met3", x_vss - 0.4, y_vss - STUB / 2, x_vss + 0.4, y_ring + 0.4)
    via_stack(canvas, x_vss, y_ring, "met3")

    # ports
    for net, x, (_, high) in (("INN", x_inn, inn), ("VREF", x_vref, vref), ("VIN", x_vin, vin), ("OUT", x_out, out)):
        canvas.pin("met3", net, x - TRUNK / 2, high - 0.6, x + TRUNK / 2, high)
    ring_pins(canvas, pmos, "VDD", nmos, "VSS")
    return library


def main():
    write(build, "runhush_integrator")


if __name__ == "__main__":
    main()
