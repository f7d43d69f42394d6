import gdstk

from draw import (LAYERS, REGION_GAP, TAP, TRUNK, TRUNK_PITCH, Canvas, Region, Row, draw_resistor, draw_tracks,
                  ring_pins, trunk, units, via_stack, with_dummies, write)

# device sizes in um: finger width, length, fingers
UNIT = (10.0, 4.0, 4)           # xmn1, xmnp and each of the eight xmn2 units
IOTA_MIRROR = (10.0, 4.0, 16)
IDAC_MIRROR = (11.08, 4.0, 4)   # xmo2 one finger, xmo3 three; 7 um or more keeps them in the model bin of xmn1
PMOS_MIRROR = (4.0, 8.0, 2)     # each side
PMOS_CASCODE = (4.0, 1.0, 2)    # in the mirror row
CASCODE = (10.0, 1.0, 4)        # xcn2 and xco1, in the row of xmnp
IDAC_CASCODE = (3.0, 1.0, 4)    # xco2 one finger, xco3 three
NC_LINE = (8.0, 16.0, 2)        # xmp3
NC_DIODE = (1.0, 8.0, 1)        # xmnc, in the kick row
PC_DIODE = (1.0, 4.0, 1)        # xmpp
KICK = (1.0, 1.0, 1)            # xms1 and xms5
RELEASE = (2.0, 0.5, 1)         # xms2, and xsw3 in its row
INVERTER = (0.42, 0.5, 1)       # xchn and xenn, xchp and xenp, a row in each well
SWITCH = (0.42, 1.0, 1)         # xms6 and the power-down holds, in the inverter rows
PULL_UP = (0.42, 20.0, 1)       # each of the two in series
RES = (0.69, 28.75)             # w, l of each of two segments in series
RES_PITCH = 2.0

ARRAY = ["BBB", "BAB", "BBB"]
IDAC_SPLIT = "ABBB"             # A: the quarter that stays on, B: the switched three quarters


# devices of one row, each with its own dummies and gate length
def group(*devices, rail):
    islands, lengths = [], []
    for strips, gates, length in devices:
        part = with_dummies(strips, gates, rail)
        islands += part
        lengths += [length] * len(part)
    return islands, lengths


# fingers in the order of IDAC_SPLIT between common strips; each other strip serves the two fingers beside it,
# so after its first finger the pattern must come in pairs of one device
def split(common, ends, gate):
    strips = [ends[IDAC_SPLIT[0]]]
    for index, unit in enumerate(IDAC_SPLIT):
        strips.append(common if index % 2 == 0 else ends[unit])
    return strips, [gate] * len(IDAC_SPLIT)


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("runhush_bias")
    canvas = Canvas(cell)

    # 3 x 3 common-centroid core pair, every unit on its own diffusion
    source = {"A": "VSS", "B": "rs"}
    drain = {"A": "n1", "B": "c2"}
    dummy = (["VSS", "VSS"], ["VSS"])
    array_rows = []
    for pattern in ARRAY:
        islands = [dummy]
        for unit in pattern:
            islands.append(units(unit * (UNIT[2] // 2), source[unit], drain, {unit: "n1"}))
        islands.append(dummy)
        array_rows.append(Row("n", UNIT, islands, ["rs", "c2", "n1", "VSS"], ["n1", "VSS"], lvt=False))

    # output mirrors below and above the array
    strips, gates = units("A" * (IOTA_MIRROR[2] // 2), "VSS", {"A": "o1"}, {"A": "n1"})
    iota = Row("n", IOTA_MIRROR, with_dummies(strips, gates, "VSS"), ["VSS", "o1"], ["n1", "VSS"], lvt=False)
    strips, gates = split("VSS", {"A": "o2", "B": "o3"}, "n1")
    idac = Row("n", IDAC_MIRROR, with_dummies(strips, gates, "VSS"), ["VSS", "o2", "o3"], ["n1", "VSS"], lvt=False)

    # xmnp as a fourth unit beside the cascodes of the core and of the iota mirror
    strips, gates = units("A" * (UNIT[2] // 2), "VSS", {"A": "pc"}, {"A": "n1"})
    fingers = CASCODE[2] // 2
    islands, lengths = group((strips, gates, UNIT[1]),
                             (*units("A" * fingers, "c2", {"A": "p1"}, {"A": "nc"}), CASCODE[1]),
                             (*units("A" * fingers, "o1", {"A": "IOTA"}, {"A": "nc"}), CASCODE[1]), rail="VSS")
    cascode = Row("n", CASCODE, islands, ["VSS", "pc", "c2", "p1", "o1", "IOTA"], ["n1", "nc", "VSS"],
                  lvt=False, lengths=lengths)

    # start-up, with the nc diode and the chop switch in its rows
    islands, lengths = group((["p1", "VSS", "pc"], ["kick", "kick"], KICK[1]),
                             (["VSS", "nc"], ["nc"], NC_DIODE[1]), rail="VSS")
    kick = Row("n", KICK, islands, ["VSS", "p1", "pc", "nc"], ["kick", "nc", "VSS"], lvt=False, lengths=lengths)
    islands, lengths = group((["VSS", "kick"], ["n1"], RELEASE[1]),
                             (["o3", "o3s"], ["chn"], RELEASE[1]), rail="VSS")
    release = Row("n", RELEASE, islands, ["VSS", "kick", "o3", "o3s"], ["n1", "chn", "VSS"], lvt=False,
                  lengths=lengths)
    pull_up = Row("p", PULL_UP, with_dummies(["pen", "pu", "kick"], ["nc", "nc"], "VDD"),
                  ["VDD", ("pen", "pu"), "kick"], ["nc", "VDD"], lvt=False)

    # idac cascode split like its mirror
    strips, gates = split("IDAC", {"A": "o2", "B": "o3s"}, "nc")
    idac_cascode = Row("n", IDAC_CASCODE, with_dummies(strips, gates, "VSS"), ["VSS", "IDAC", "o2", "o3s"],
                       ["nc", "VSS"], lvt=False)

    # chop and enable inverters, a row in each well, with the power-down holds and xms6 beside them
    islands, lengths = group((["chn", "VSS", "enb"], ["CHOP", "EN"], INVERTER[1]),
                             (["n1", "VSS", "kick"], ["enb", "enb"], SWITCH[1]), rail="VSS")
    inverter_n = Row("n", INVERTER, islands, ["VSS", ("chn", "kick"), ("enb", "n1")], ["CHOP", "EN", "enb", "VSS"],
                     lvt=False, lengths=lengths)
    islands, lengths = group((["chn", "VDD", "enb"], ["CHOP", "EN"], INVERTER[1]),
                             (["pen", "VDD", "p1"], ["enb", "EN"], SWITCH[1]),
                             (["IOTA", "VDD", "IDAC"], ["EN", "EN"], SWITCH[1]), rail="VDD")
    inverter_p = Row("p", INVERTER, islands, ["VDD", ("chn", "enb", "pen", "p1", "IOTA", "IDAC")],
                     ["CHOP", "EN", "enb", "VDD"], lvt=False, lengths=lengths)

    # pmos mirror interdigitated as xmp1 xmp2 xmp2 xmp1, then xcp1
    islands, lengths = group((["cp1", "VDD", "p1", "VDD", "cp1"], ["p1"] * 4, PMOS_MIRROR[1]),
                             (["n1", "cp1", "n1"], ["pc"] * PMOS_CASCODE[2], PMOS_CASCODE[1]), rail="VDD")
    mirror = Row("p", PMOS_MIRROR, islands, ["VDD", "cp1", "p1", "n1"], ["p1", "pc", "VDD"], lengths=lengths)
    strips, gates = units("A" * (NC_LINE[2] // 2), "VDD", {"A": "nc"}, {"A": "p1"})
    nc_line = Row("p", NC_LINE, with_dummies(strips, gates, "VDD"), ["VDD", "nc"], ["p1", "VDD"])
    pc_diode = Row("p", PC_DIODE, with_dummies(["VDD", "pc"], ["pc"], "VDD"), ["VDD", "pc"], ["pc", "VDD"])

    def stack(rows):
        return [(row, index % 2 == 1) for index, row in enumerate(rows)]

    nmos = Region("n", stack([idac] + array_rows + [iota, cascode, kick, release, idac_cascode, inverter_n]), "VSS")
    start = Region("p", stack([pull_up, inverter_p]), "VDD")
    pmos = Region("p", stack([pc_diode, mirror, nc_line]), "VDD")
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
    every = nmos.tracks + start.tracks + pmos.tracks

    def of(net):
        return [track for track in every if track.net == net]

    # enb, pen and EN reuse the slots of o2, rs and c2 above the tops of those trunks. The shared track levels
    # of the inverter rows and the pull-up row rely on these slots, so a moved trunk can short two nets.
    spans = {}
    for net, slot in (("n1", 0), ("p1", 1), ("kick", -1), ("c2", 3), ("o1", 4), ("o2", -3), ("nc", -4),
                      ("pc", 5), ("o3", -5), ("o3s", 6), ("chn", -6), ("enb", -3), ("pen", -2)):
        x = centre + slot * TRUNK_PITCH
        spans[net] = (x, trunk(canvas, x, of(net)))
    trunk(canvas, x_rs, of("rs"), [y_rs])
    via_stack(canvas, heads[0][0], y_rs, "met3")
    ports = {}
    # xpdi takes IOTA up into the start-up region, past the IDAC cascode, so IDAC gets a trunk of its own
    for net, slot in (("IOTA", 2), ("IDAC", 8), ("CHOP", 7), ("EN", 3)):
        x = centre + slot * TRUNK_PITCH
        ports[net] = (x, trunk(canvas, x, of(net)))
    for net, (x, (_, top)) in ports.items():
        canvas.pin("met3", net, x - TRUNK / 2, top - 0.6, x + TRUNK / 2, top)

    # the startup bench probes nc and kick by name, so they get text without a pin and stay off the port list
    for net in ("nc", "kick"):
        x, (_, top) = spans[net]
        cell.add(gdstk.Label(net, (x, top - 0.3), layer=LAYERS["met3"][0], texttype=5))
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
