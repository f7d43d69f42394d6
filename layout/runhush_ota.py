import gdstk

from draw import (REGION_GAP, TAP, TRUNK, TRUNK_PITCH, Canvas, Region, Row, centroid_pattern, draw_mim,
                  draw_resistor, draw_tracks, per_row, ring_pins, trunk, units, via_stack, with_dummies,
                  write)

# device sizes in um: finger width, length, fingers, rows
PAIR = (12.5, 2.0, 20, 2)       # each side, crossed
MIRROR = (15.0, 6.0, 8, 2)      # each side, crossed
TAIL = (12.0, 2.0, 48, 2)
BIAS = (12.0, 2.0, 8, 2)        # in the tail rows
STAGE2_N = (20.0, 2.0, 10, 1)
STAGE2_P = (20.0, 4.0, 130, 5)
CC = (46.5, 46.5)               # w, l
RZ = (1.0, 6.0)                 # w, l


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("runhush_ota")
    canvas = Canvas(cell)

    # first-stage rows
    assert PAIR[3] == 2 and MIRROR[3] == 2
    drain = {"A": "TRIML", "B": "TRIMR"}
    pair_rows = []
    for swap in (False, True):
        strips, gates = units(centroid_pattern(2 * per_row(PAIR), swap), "tail", drain, {"A": "INN", "B": "INP"})
        pair_rows.append(Row("p", PAIR, with_dummies(strips, gates, "VDD"),
                             ["tail", "TRIML", "TRIMR", "VDD"], ["INN", "INP", "VDD"]))
    mirror_rows = []
    for swap in (False, True):
        strips, gates = units(centroid_pattern(2 * per_row(MIRROR), swap), "VSS", drain, {"A": "TRIML", "B": "TRIML"})
        mirror_rows.append(Row("n", MIRROR, with_dummies(strips, gates, "VSS"),
                               ["VSS", "TRIML", "TRIMR"], ["TRIML", "VSS"]))
    assert TAIL[:2] == BIAS[:2] and TAIL[3] == BIAS[3]
    tail_units, bias_units = per_row(TAIL), per_row(BIAS)
    pattern = ["T"] * (tail_units // 2) + ["B"] * bias_units + ["T"] * (tail_units - tail_units // 2)
    strips, gates = units(pattern, "VDD", {"T": "tail", "B": "IBIAS"}, {"T": "IBIAS", "B": "IBIAS"})
    tail_row = Row("p", TAIL, with_dummies(strips, gates, "VDD"), ["VDD", "tail", "IBIAS"], ["IBIAS", "VDD"])

    # second-stage rows
    strips, gates = units("A" * per_row(STAGE2_N), "VSS", {"A": "OUT"}, {"A": "TRIMR"})
    stage2_n = Row("n", STAGE2_N, with_dummies(strips, gates, "VSS"), ["VSS", "OUT"], ["TRIMR", "VSS"])
    strips, gates = units("A" * per_row(STAGE2_P), "VDD", {"A": "OUT"}, {"A": "IBIAS"})
    stage2_p = Row("p", STAGE2_P, with_dummies(strips, gates, "VDD"), ["VDD", "OUT"], ["IBIAS", "VDD"])

    def stack(rows):
        return [(row, index % 2 == 1) for index, row in enumerate(rows)]

    nmos = Region("n", stack(mirror_rows + [stage2_n] * STAGE2_N[3]), "VSS")
    first = Region("p", stack([tail_row] * TAIL[3] + pair_rows), "VDD")
    second = Region("p", stack([stage2_p] * STAGE2_P[3]), "VDD")

    # column of the first stage and the nmos
    width = max(nmos.inner_width, first.inner_width)
    nmos.inner_width = first.inner_width = width
    nmos.draw(canvas, 0, 0)
    first.draw(canvas, 0, nmos.outer()[1] + REGION_GAP)
    column_right = width + 2 * TAP

    # capacitor below the second stage, beside the channel
    channel = column_right + 0.3 + 1.7
    x_triml, x_trimr, x_ibias, x_out = (channel + TRUNK_PITCH * i for i in range(4))
    mim_x0, mim_y0 = x_out + 0.6, 0.5
    mim_y1 = mim_y0 + CC[1]
    draw_mim(canvas, mim_x0, mim_y0, *CC)

    # the resistor's met3 pad must stay 1.2 um from the bottom plate (capm.2b), and the trimr
    # stub to it must miss the tracks that run past the trimr trunk
    crossing = [track.y for track in nmos.tracks + first.tracks if track.net in ("IBIAS", "OUT")]
    y_res = mim_y1 + 3.0
    while any(abs(y_res - y) < 0.9 for y in crossing):
        y_res += 0.1
    heads = draw_resistor(canvas, mim_x0 + 1.0, y_res, *RZ)
    second.draw(canvas, x_out + 1.7, y_res + RZ[0] / 2 + 3.0)

    # local trunks of the first stage
    middle = (first.x_in0 + first.x_in1) / 2
    trunk(canvas, middle, first.track("tail"))
    inn = trunk(canvas, middle - 3 * TRUNK_PITCH, first.track("INN"))
    inp = trunk(canvas, middle + 3 * TRUNK_PITCH, first.track("INP"))
    canvas.pin("met3", "INN", middle - 3 * TRUNK_PITCH - TRUNK / 2, inn[1] - 0.6, middle - 3 * TRUNK_PITCH + TRUNK / 2, inn[1])
    canvas.pin("met3", "INP", middle + 3 * TRUNK_PITCH - TRUNK / 2, inp[1] - 0.6, middle + 3 * TRUNK_PITCH + TRUNK / 2, inp[1])

    # channel trunks and their ports
    ports = {}
    ports["TRIML"] = (x_triml, trunk(canvas, x_triml, nmos.track("TRIML") + first.track("TRIML")))
    ports["TRIMR"] = (x_trimr, trunk(canvas, x_trimr, nmos.track("TRIMR") + first.track("TRIMR"), [y_res]))
    ports["IBIAS"] = (x_ibias, trunk(canvas, x_ibias, first.track("IBIAS") + second.track("IBIAS")))
    ports["OUT"] = (x_out, trunk(canvas, x_out, nmos.track("OUT") + second.track("OUT"), [mim_y0 + 1.0]))
    for net, (x, (_, top)) in ports.items():
        canvas.pin("met3", net, x - TRUNK / 2, top - 0.6, x + TRUNK / 2, top)
    draw_tracks(canvas, [nmos, first, second])

    # nulling resistor: trimr at the left head, the top plate at the right
    canvas.square("via2", x_trimr, y_res, 0.2)
    canvas.rect("met2", x_trimr - 0.4, y_res - 0.2, heads[0] + 0.4, y_res + 0.2)
    canvas.square("via1", heads[0], y_res, 0.15)
    via_stack(canvas, heads[1], y_res, "met4")
    canvas.rect("met4", heads[1] - 0.4, mim_y1 - 1.0, heads[1] + 0.4, y_res)

    # supplies: both wells share the first ring's vdd through met1 across the channel
    low = max(first.y_in0, second.y_in0) + 1.0
    high = min(first.y_in1, second.y_in1) - 1.0
    for y in (low, (low + high) / 2, high):
        canvas.rect("met1", first.right, y - 0.5, second.left, y + 0.5)
    ring_pins(canvas, second, "VDD", nmos, "VSS")
    return library


def main():
    write(build, "runhush_ota")


if __name__ == "__main__":
    main()
