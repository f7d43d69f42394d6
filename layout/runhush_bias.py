import gdstk

from draw import (REGION_GAP, TAP, TRUNK, TRUNK_PITCH, Canvas, Region, Row, draw_resistor, draw_tracks,
                  ring_pins, trunk, units, via_stack, with_dummies, write)

# device sizes in um: finger width, length, fingers
UNIT = (10.0, 4.0, 4)           # xmn1 and each of the eight xmn2 units
IOTA_MIRROR = (10.0, 4.0, 16)
IDAC_MIRROR = (9.7, 4.0, 5)     # a quarter of 48.5 is off the 0.01 grid that centres the contacts
PMOS_MIRROR = (4.0, 8.0, 2)     # each side
KICK = (1.0, 1.0, 1)
RELEASE = (2.0, 0.5, 1)
PULL_UP = (0.42, 20.0, 1)       # each of the two in series
RES = (0.69, 32.25)             # w, l of each of two segments in series
RES_PITCH = 2.0

ARRAY = ["BBB", "BAB", "BBB"]


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("runhush_bias")
    canvas = Canvas(cell)

    # 3 x 3 common-centroid core pair, every unit on its own diffusion
    source = {"A": "VSS", "B": "rs"}
    drain = {"A": "n1", "B": "p1"}
    dummy = (["VSS", "VSS"], ["VSS"])
    array_rows = []
    for pattern in ARRAY:
        islands = [dummy]
        for unit in pattern:
            islands.append(units(unit * (UNIT[2] // 2), source[unit], drain, {unit: "n1"}))
        islands.append(dummy)
        array_rows.append(Row("n", UNIT, islands, ["rs", "p1", "n1", "VSS"], ["n1", "VSS"], lvt=False))

    # output mirrors on either side of the array
    strips, gates = units("A" * (IOTA_MIRROR[2] // 2), "VSS", {"A": "IOTA"}, {"A": "n1"})
    iota = Row("n", IOTA_MIRROR, with_dummies(strips, gates, "VSS"), ["VSS", "IOTA"], ["n1", "VSS"], lvt=False)
    strips, gates = ["VSS", "IDAC"] * 3, ["n1"] * IDAC_MIRROR[2]
    idac = Row("n", IDAC_MIRROR, with_dummies(strips, gates, "VSS"), ["VSS", "IDAC"], ["n1", "VSS"], lvt=False)

    # start-up
    kick = Row("n", KICK, with_dummies(["VSS", "p1"], ["kick"], "VSS"), ["VSS", "p1"], ["kick", "VSS"], lvt=False)
    release = Row("n", RELEASE, with_dummies(["VSS", "kick"], ["n1"], "VSS"), ["VSS", "kick"], ["n1", "VSS"], lvt=False)
    pull_up = Row("p", PULL_UP, with_dummies(["VDD", "pu", "kick"], ["n1", "n1"], "VDD"),
                  ["VDD", "pu", "kick"], ["n1", "VDD"], lvt=False)

    # pmos mirror interdigitated as xmp1 xmp2 xmp2 xmp1
    strips = ["n1", "VDD", "p1", "VDD", "n1"]
    mirror = Row("p", PMOS_MIRROR, with_dummies(strips, ["p1"] * 4, "VDD"), ["VDD", "n1", "p1"], ["p1", "VDD"])

    def stack(rows):
        return [(row, index % 2 == 1) for index, row in enumerate(rows)]

    nmos = Region("n", stack([idac] + array_rows + [iota, kick, release]), "VSS")
    start = Region("p", stack([pull_up]), "VDD")
    pmos = Region("p", stack([mirror]), "VDD")
    regions = [nmos, start, pmos]
    width = max(region.inner_width for region in regions)
    for region in regions:
        region.inner_width = width
    centre = TAP + width / 2

    # resistor below the nmos region, segments joined at the right, rs at the bottom left
    x_rs = centre - 2 * TRUNK_PITCH
    x0 = x_rs - 1.08  # left head centred on the rs trunk
    y_rs = 1.0
    y_vss = y_rs + RES_PITCH
    heads = [draw_resistor(canvas, x0, y, *RES) for y in (y_rs, y_vss)]

    # one rpm over both segments, because that of a single 0.69 um segment is below the 1.27 um minimum width
    x_end = heads[0][1] + 1.08
    canvas.rect("rpm", x0 - 0.2, y_rs - RES[0] / 2 - 0.2, x_end + 0.2, y_vss + RES[0] / 2 + 0.2)
    canvas.rect("met1", heads[0][1] - 0.4, y_rs, heads[0][1] + 0.4, y_vss)

    y = y_vss + 3.0
    for region in regions:
        region.draw(canvas, 0, y)
        y = region.outer()[1] + y + REGION_GAP
    canvas.rect("met1", heads[1][0] - 0.4, y_vss, heads[1][0] + 0.4, nmos.y_in0 - TAP / 2)

    # trunks
    x_n1, x_p1, x_kick = centre, centre + TRUNK_PITCH, centre - TRUNK_PITCH
    every = nmos.tracks + start.tracks + pmos.tracks

    def of(net):
        return [track for track in every if track.net == net]

    trunk(canvas, x_n1, of("n1"))
    trunk(canvas, x_p1, of("p1"))
    trunk(canvas, x_kick, of("kick"))
    trunk(canvas, x_rs, of("rs"), [y_rs])
    via_stack(canvas, heads[0][0], y_rs, "met3")
    ports = {}
    ports["IOTA"] = (centre + 2 * TRUNK_PITCH, trunk(canvas, centre + 2 * TRUNK_PITCH, of("IOTA")))
    ports["IDAC"] = (centre + 2 * TRUNK_PITCH, trunk(canvas, centre + 2 * TRUNK_PITCH, of("IDAC")))
    for net, (x, (_, top)) in ports.items():
        canvas.pin("met3", net, x - TRUNK / 2, top - 0.6, x + TRUNK / 2, top)
    draw_tracks(canvas, regions)

    # the two wells share vdd through met1 between their rings
    for x in (start.left, centre - 4 * TRUNK_PITCH, centre + 4 * TRUNK_PITCH, start.right):
        canvas.rect("met1", x - 0.5, start.y_in1 + TAP / 2, x + 0.5, pmos.y_in0 - TAP / 2)
    ring_pins(canvas, pmos, "VDD", nmos, "VSS")
    return library


def main():
    write(build, "runhush_bias")


if __name__ == "__main__":
    main()
