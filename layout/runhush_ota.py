import gdstk

from draw import (REGION_GAP, TAP, TRUNK, TRUNK_PITCH, Canvas, Region, Row, centroid_pattern, draw_mim,
                  draw_resistor, draw_tracks, per_row, ring_pins, trunk, units, via_stack, with_dummies,
                  write)

# device sizes in um: finger width, length, fingers, rows
PAIR = (12.5, 2.0, 20, 2)       # each side, crossed
MIRROR = (15.0, 6.0, 8, 2)      # each side, crossed
TAIL = (12.0, 2.0, 48, 2)       # xmt_0..5
BIAS = (12.0, 2.0, 8, 2)        # xmb, crossed with xm7 in the tail rows
LINE = (12.0, 2.0, 8, 2)        # xm7
TAIL_CASCODE = (12.0, 1.0, 24, 1)
BIAS_CASCODE = (12.0, 1.0, 4, 1)    # xmbc, in the cascode row
LINE_CASCODE = (12.0, 1.0, 4, 1)    # xm7c, in the cascode row
LINE_N = (7.5, 4.0, 28, 1)      # xm9
DIODE_N = (7.5, 4.0, 4, 1)      # xm8, in the middle of xm9
STAGE2_N = (20.0, 2.0, 10, 1)
STAGE2_P = (20.0, 4.0, 130, 5)
DIODE_P = (20.0, 2.0, 32, 4)    # xmd, in the middle of the outer xm6 rows
HEADER = (8.0, 0.25, 40, 1)     # xh6
HEADER_DIODE = (8.0, 0.25, 20, 1)   # xhd, in the middle of xh6
INVERTER = (0.42, 0.5, 1, 1)    # xenn and xenp
HOLD = (0.42, 1.0, 1, 1)        # xpdb, beside xenn
CC = (46.5, 46.5)               # w, l
RZ = (1.0, 6.0)                 # w, l
RC = (1.0, 48.0)                # w, l
CHOPPER = (4.0, 0.15, 12, 1)    # input, pair-drain and mirror groups of four


# devices of one row on diffusions of their own, with one dummy between each two and at the ends
def between_dummies(devices, rail):
    dummy = ([rail, rail], [rail])
    islands = [dummy]
    for device in devices:
        islands += [device, dummy]
    return islands


# a group of four as two islands, one around each fixed node, with the straight switches on the
# outer gates and the crossed ones on the inner, so that both states share one centroid
def chopper_group(first, second, fixed):
    return [([first, fixed[0], second], ["CH", "CHB"]), ([first, fixed[1], second], ["CHB", "CH"])]


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("runhush_ota")
    canvas = Canvas(cell)

    # first-stage rows, the pair's dummies on its own well
    assert PAIR[3] == 2 and MIRROR[3] == 2
    drain = {"A": "d1", "B": "d2"}
    pair_rows = []
    for swap in (False, True):
        strips, gates = units(centroid_pattern(2 * per_row(PAIR), swap), "tail", drain, {"A": "g1", "B": "g2"})
        pair_rows.append(Row("p", PAIR, with_dummies(strips, gates, "tail"),
                             ["tail", "d1", "d2"], ["g1", "g2", "tail"]))
    mirror_rows = []
    for swap in (False, True):
        strips, gates = units(centroid_pattern(2 * per_row(MIRROR), swap), "VSS", {"A": "m3", "B": "m4"},
                              {"A": "TRIML", "B": "TRIML"})
        mirror_rows.append(Row("n", MIRROR, with_dummies(strips, gates, "VSS"),
                               ["VSS", "m3", "m4"], ["TRIML", "VSS"]))

    # chopper row on top of the nmos with its strips toward the pair, the input group at the left end
    # so that the triml and trimr tracks running right to the channel stay clear of inn, g1 and g2
    groups = [chopper_group("g1", "g2", ("INN", "INP")), chopper_group("m3", "m4", ("TRIML", "TRIMR")),
              chopper_group("d1", "d2", ("TRIML", "TRIMR"))]
    assert CHOPPER[2] == 4 * len(groups) and CHOPPER[3] == 1
    chopper_row = Row("n", CHOPPER, between_dummies([island for group in groups for island in group], "VSS"),
                      [("INN", "INP", "TRIML"), "TRIMR", ("g1", "m3", "d1"), ("g2", "m4", "d2"), "VSS"],
                      ["CH", "CHB", "VSS"], pads=True)

    # tail line sources on bt, xmb and xm7 crossed between the halves of the tail
    assert TAIL[:2] == BIAS[:2] == LINE[:2] and TAIL[3] == BIAS[3] == LINE[3] == 2
    assert per_row(BIAS) == per_row(LINE)
    side = ["T"] * (per_row(TAIL) // 2)
    source_rows = []
    for swap in (False, True):
        pattern = side + centroid_pattern(2 * per_row(BIAS), swap) + side
        strips, gates = units(pattern, "VDD", {"T": "tc", "A": "bd", "B": "n7"}, dict.fromkeys("TAB", "bt"))
        source_rows.append(Row("p", TAIL, with_dummies(strips, gates, "VDD"), ["VDD", "tc", "bd", "n7"], ["bt", "VDD"]))

    # cascodes of the tail line, with bd beside n7 and bt beside nb on one track level each,
    # which holds while the bt, bd and n7 trunks stay over xmbc and xm7c
    assert TAIL_CASCODE[:2] == BIAS_CASCODE[:2] == LINE_CASCODE[:2]
    half = "A" * (per_row(TAIL_CASCODE) // 2)
    devices = [units(half, "tc", {"A": "tail"}, {"A": "IBIAS"}),
               units("A" * per_row(BIAS_CASCODE), "bd", {"A": "bt"}, {"A": "IBIAS"}),
               units("A" * per_row(LINE_CASCODE), "n7", {"A": "nb"}, {"A": "IBIAS"}),
               units(half, "tc", {"A": "tail"}, {"A": "IBIAS"})]
    cascode_row = Row("p", TAIL_CASCODE, between_dummies(devices, "VDD"),
                      ["VDD", "tc", "tail", ("bd", "n7"), ("bt", "nb")], ["IBIAS", "VDD"])

    # second-stage rows, xm8 and xmd in the middle of the devices that mirror them
    assert LINE_N[:2] == DIODE_N[:2]
    pattern = "AAAAAAABABAAAAAA"
    assert pattern.count("A") == per_row(LINE_N) and pattern.count("B") == per_row(DIODE_N)
    strips, gates = units(pattern, "VSS", {"A": "pb", "B": "nb"}, {"A": "nb", "B": "nb"})
    line_n = Row("n", LINE_N, with_dummies(strips, gates, "VSS"), ["VSS", "nb", "pb"], ["nb", "VSS"])
    strips, gates = units("A" * per_row(STAGE2_N), "VSS", {"A": "OUT"}, {"A": "TRIMR"})
    stage2_n = Row("n", STAGE2_N, with_dummies(strips, gates, "VSS"), ["VSS", "OUT"], ["TRIMR", "VSS"])

    # xmd halves on diffusions of their own for their shorter gate, about one xm6 unit
    # dummies on s6 save a vdd track in every row, and the s6 track between the out and pb tracks
    # shields pb from the output
    assert STAGE2_P[0] == DIODE_P[0] and (STAGE2_P[3], DIODE_P[3]) == (5, 4)
    side = "A" * (per_row(STAGE2_P) // 2)
    half = "B" * (per_row(DIODE_P) // 2)
    assert len(side + "A" + side) == per_row(STAGE2_P) and 2 * len(half) == per_row(DIODE_P)
    stage = units(side, "s6", {"A": "OUT"}, {"A": "pb"}), STAGE2_P[1]
    diode = units(half, "sd", {"B": "pb"}, {"B": "pb"}), DIODE_P[1]
    middle = units("A", "s6", {"A": "OUT"}, {"A": "pb"}), STAGE2_P[1]
    devices = [stage, diode, middle, diode, stage]
    lengths = [STAGE2_P[1]] + [length for _, length in devices for length in (length, STAGE2_P[1])]
    stage2_outer = Row("p", STAGE2_P, between_dummies([device for device, _ in devices], "s6"),
                       ["sd", "OUT", "s6", "pb"], ["pb", "s6"], lengths=lengths)
    strips, gates = units("A" * per_row(STAGE2_P), "s6", {"A": "OUT"}, {"A": "pb"})
    stage2_inner = Row("p", STAGE2_P, with_dummies(strips, gates, "s6"), ["s6", "OUT"], ["pb", "s6"])

    # headers between the second stage and the vdd bar, xhd in the middle of xh6
    assert HEADER[:2] == HEADER_DIODE[:2] and HEADER[3] == HEADER_DIODE[3] == 1
    side = "A" * (per_row(HEADER) // 2)
    strips, gates = units(side + "B" * per_row(HEADER_DIODE) + side, "VDD", {"A": "s6", "B": "sd"},
                          {"A": "enb", "B": "enb"})
    header = Row("p", HEADER, with_dummies(strips, gates, "VDD"), ["VDD", "s6", "sd"], ["enb", "VDD"],
                 lvt=False, pads=True)

    # power-down logic: xpdb and xenn share a row, nb at the left end and enb at the right
    hold_row = Row("n", INVERTER, [(["nb", "VSS"], ["enb"]), (["VSS", "enb"], ["EN"])],
                   ["VSS", ("nb", "enb")], ["enb", "EN"], lvt=False, lengths=[HOLD[1], INVERTER[1]])
    pull_up_row = Row("p", INVERTER, [(["VDD", "enb"], ["EN"])], ["VDD", "enb"], ["EN"], lvt=False)

    def stack(rows):
        return [(row, index % 2 == 1) for index, row in enumerate(rows)]

    nmos = Region("n", stack([line_n] + mirror_rows + [stage2_n, chopper_row]), "VSS")
    pair = Region("p", stack(pair_rows), "tail")
    sources = Region("p", stack([cascode_row] + source_rows), "VDD")
    second = Region("p", stack([stage2_outer] * 2 + [stage2_inner] + [stage2_outer] * 2 + [header]), "VDD")
    logic_n = Region("n", [(hold_row, False)], "VSS")
    logic_p = Region("p", [(pull_up_row, False)], "VDD")

    # column of the nmos, the pair's well and the tail line's well
    column = [nmos, pair, sources]
    width = max(region.inner_width for region in column)
    y = 0
    for region in column:
        region.inner_width = width
        region.draw(canvas, 0, y)
        y += region.outer()[1] + REGION_GAP
    column_right = width + 2 * TAP
    middle = (pair.x_in0 + pair.x_in1) / 2

    # capacitor below the second stage, beside the channel
    channel = column_right + 0.3 + 1.7
    x_triml, x_trimr, x_ibias, x_nb, x_pb, x_out = (channel + TRUNK_PITCH * i for i in range(6))
    mim_x0, mim_y0 = x_out + 0.6, 0.5
    mim_y1 = mim_y0 + CC[1]
    draw_mim(canvas, mim_x0, mim_y0, *CC)

    # the resistor's met3 pad must stay 1.2 um from the bottom plate (capm.2b), and the trimr
    # stub to it must miss the tracks that run past the trimr trunk
    crossing = [track.y for region in column for track in region.tracks if track.net in ("IBIAS", "nb", "pb", "OUT")]
    y_res = mim_y1 + 3.0
    while any(abs(y_res - y) < 0.9 for y in crossing):
        y_res += 0.1
    heads = draw_resistor(canvas, mim_x0 + 1.0, y_res, *RZ)
    second_y0 = y_res + RZ[0] / 2 + 3.0
    second.draw(canvas, x_out + 1.7, second_y0)

    # power-down logic beside the capacitor, under the second stage, with the enb and en trunks
    # between its two rings. The inverter's well keeps 1.27 um from the second stage's.
    logic_n.draw(canvas, mim_x0 + CC[0] + 1.5, second_y0 - 0.8 - logic_n.outer()[1])
    x_enb = logic_n.x_in1 + TAP + 1.0
    x_en = x_enb + TRUNK_PITCH
    logic_p.draw(canvas, x_en + 1.0, second_y0 - 2.0 - logic_p.outer()[1])

    # nb runs left over the capacitor's top edge to its trunk, clear of the resistor's stub
    nb, = logic_n.track("nb")
    assert all(abs(nb.y - y) >= 0.9 for y in crossing + [y_res]) and nb.y > mim_y1 + 0.5

    # bias resistor above the tail line, bt at its left head over xmbc
    bt, n7, tc = (min(sources.track(net), key=lambda track: track.y) for net in ("bt", "n7", "tc"))
    x_bt = (bt.x0 + bt.x1) / 2 - TRUNK_PITCH / 2
    y_rc = sources.y_in1 + TAP + 3.0
    rc_heads = draw_resistor(canvas, x_bt - 1.08, y_rc, *RC)

    # local trunks of the pair and the tail line
    trunk(canvas, middle, pair.track("tail") + sources.track("tail"))
    trunk(canvas, x_bt, sources.track("bt"), [y_rc])
    via_stack(canvas, rc_heads[0], y_rc, "met3")
    trunk(canvas, x_bt + TRUNK_PITCH, sources.track("bd"))
    trunk(canvas, (n7.x0 + n7.x1) / 2, sources.track("n7"))
    for x in (tc.x0 + 6.0, tc.x1 - 6.0):
        trunk(canvas, x, sources.track("tc"))

    # swapped nodes on trunks either side of each group's centre
    for left_net, right_net in (("g1", "g2"), ("m3", "m4"), ("d1", "d2")):
        left, right = (max(nmos.track(net), key=lambda track: track.y) for net in (left_net, right_net))
        centre = (left.x0 + right.x1) / 2
        for net, x in ((left_net, centre - TRUNK_PITCH / 2), (right_net, centre + TRUNK_PITCH / 2)):
            trunk(canvas, x, pair.track(net) + nmos.track(net))

    # inn and inp pins over their strips, ch and chb beyond the row's ends
    ports = {}
    for net in ("INN", "INP"):
        track, = nmos.track(net)
        x = (track.x0 + track.x1) / 2
        ports[net] = (x, trunk(canvas, x, [track]))
    reach = chopper_row.span / 2 + TRUNK_PITCH
    for net, x in (("CH", middle - reach), ("CHB", middle + reach)):
        ports[net] = (x, trunk(canvas, x, nmos.track(net)))

    # power-down nets: enb up through the second stage to the headers' gates, en to its pin
    ports["EN"] = (x_en, trunk(canvas, x_en, logic_n.track("EN") + logic_p.track("EN")))
    trunk(canvas, x_enb, logic_n.track("enb") + logic_p.track("enb") + second.track("enb"))

    # s6 and sd on trunks down from the headers' drains through every row, sd over xmd
    centre = (second.x_in0 + second.x_in1) / 2
    s6_trunks = [centre + offset for offset in (-80, -60, -40, -20, 20, 40, 60, 80)]
    assert all(abs(x - x_enb) >= 2 * TRUNK_PITCH for x in s6_trunks)
    for x in s6_trunks:
        trunk(canvas, x, second.track("s6"))
    for x in (centre - 6.0, centre + 6.0):
        trunk(canvas, x, second.track("sd"))

    # channel trunks and their ports
    logic = [logic_n, logic_p]
    every = [track for region in column + [second] + logic for track in region.tracks]

    def of(net):
        return [track for track in every if track.net == net]

    ports["TRIML"] = (x_triml, trunk(canvas, x_triml, of("TRIML")))
    ports["TRIMR"] = (x_trimr, trunk(canvas, x_trimr, of("TRIMR"), [y_res]))
    ports["IBIAS"] = (x_ibias, trunk(canvas, x_ibias, of("IBIAS"), [y_rc]))
    ports["OUT"] = (x_out, trunk(canvas, x_out, of("OUT"), [mim_y0 + 1.0]))
    trunk(canvas, x_nb, of("nb"))
    trunk(canvas, x_pb, of("pb"))
    for net, (x, (_, top)) in ports.items():
        canvas.pin("met3", net, x - TRUNK / 2, top - 0.6, x + TRUNK / 2, top)
    draw_tracks(canvas, column + [second] + logic)

    # nulling resistor: trimr at the left head, the top plate at the right
    canvas.square("via2", x_trimr, y_res, 0.2)
    canvas.rect("met2", x_trimr - 0.4, y_res - 0.2, heads[0] + 0.4, y_res + 0.2)
    canvas.square("via1", heads[0], y_res, 0.15)
    via_stack(canvas, heads[1], y_res, "met4")
    canvas.rect("met4", heads[1] - 0.4, mim_y1 - 1.0, heads[1] + 0.4, y_res)

    # bias resistor: ibias at the right head
    canvas.square("via2", x_ibias, y_rc, 0.2)
    canvas.rect("met2", rc_heads[1] - 0.4, y_rc - 0.2, x_ibias + 0.4, y_rc + 0.2)
    canvas.square("via1", rc_heads[1], y_rc, 0.15)

    # supplies: both vdd wells share the tail line's ring through met1 across the channel
    low = max(sources.y_in0, second.y_in0) + 1.0
    high = min(sources.y_in1, second.y_in1) - 1.0
    for y in (low, (low + high) / 2, high):
        canvas.rect("met1", sources.right, y - 0.5, second.left, y + 0.5)

    # the logic's vss along the bottom bar from the nmos ring, its vdd up to the second stage's ring
    bottom = nmos.y_in0 - TAP / 2
    canvas.rect("met1", nmos.right, bottom - 0.2, logic_n.left + 0.2, bottom + 0.2)
    canvas.rect("met1", logic_n.left - 0.2, bottom - 0.2, logic_n.left + 0.2, logic_n.y_in0)
    for x in (logic_p.left, logic_p.right):
        canvas.rect("met1", x - 0.2, logic_p.y_in1, x + 0.2, second.y_in0)
    ring_pins(canvas, second, "VDD", nmos, "VSS")
    return library


def main():
    write(build, "runhush_ota")


if __name__ == "__main__":
    main()
