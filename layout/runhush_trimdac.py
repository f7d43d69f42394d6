import sys
from pathlib import Path

import gdstk

from draw import REGION_GAP, TAP, TRUNK, Canvas, Region, Row, draw_tracks, ring_pins, trunk, write

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "netlist"))
from trimdac import BITS, REFERENCE_UNITS, unit_count  # noqa: E402

# device sizes in um: finger width, length
SOURCE = (0.55, 20.0)       # each device of the stacked pair
SWITCH = (0.55, 1.0)
BUFFER = (0.42, 0.5)
HOLD = (0.42, 1.0)          # TRIMR switch
COLUMNS = 3
CELL_PITCH = (46.0, 12.0)   # x, y, for the spread order only
CHANNEL_PITCH = 1.2
DUMMY = (["VDD"] * 3, ["VDD"] * 2)


# every group's units in point-symmetric pairs about the centre cell, the groups interleaved
# from the centre outwards in proportion to their size; spare cells at the far edge stay dummies
def arrange(columns):
    groups = {"ref": REFERENCE_UNITS} | {bit: unit_count(bit) for bit in range(BITS - 1, -1, -1)}
    rows = -(-sum(groups.values()) // columns)
    rows += 1 - rows % 2
    centre = (rows // 2, columns // 2)
    grid = {}
    odd = [group for group, count in groups.items() if count % 2]
    assert len(odd) <= 1 and columns % 2 == 1
    if odd:
        grid[centre] = odd[0]

    def distance(cell):
        dx = (cell[1] - centre[1]) * CELL_PITCH[0]
        dy = (cell[0] - centre[0]) * CELL_PITCH[1]
        return dx * dx + dy * dy, cell

    half = sorted(((r, c) for r in range(rows) for c in range(columns) if (r, c) < centre), key=distance)
    pairs = {group: count // 2 for group, count in groups.items() if count // 2}
    wanted = sum(pairs.values())
    placed = dict.fromkeys(pairs, 0)
    for index, (r, c) in enumerate(half[:wanted]):
        group = max(pairs, key=lambda g: (pairs[g] * (index + 1) / wanted - placed[g], pairs[g]))
        placed[group] += 1
        grid[r, c] = grid[rows - 1 - r, columns - 1 - c] = group
    return grid, rows


# one array row: a switch-like dummy, then each cell's source and its switch pair, then a source-like dummy
def array_row(cells, tag, balanced=False):
    islands, lengths, drains, bits = [DUMMY], [SWITCH[1]], [], set()
    for column, group in enumerate(cells):
        if group is None:
            islands += [DUMMY, DUMMY]
        elif group == "ref":
            islands += [(["VDD", "mid", "IDAC"], ["IDAC", "IDAC"]), DUMMY]
        else:
            drain = f"d{tag}_{column}"
            drains.append(drain)
            bits.add(group)
            islands += [(["VDD", "mid", drain], ["IDAC", "IDAC"]),
                        (["TRIML", drain, "TRIMR"], [f"sl{group}", f"sr{group}"])]
        lengths += [SOURCE[1], SWITCH[1]]
    islands.append((["VDD", "VDD"], ["VDD"]))
    lengths.append(SOURCE[1])

    # vdd between the outputs keeps their coupling off each other
    strips = [tuple(drains), "TRIML", "VDD", "TRIMR"] if drains else ["VDD"]
    strips += ["IDAC"] if "ref" in cells else []
    gates = ["IDAC"] if any(group is not None for group in cells) else []
    for bit in sorted(bits, reverse=True):
        gates += [f"sl{bit}", f"sr{bit}"]
    gates.append("VDD")

    # the centre row gets unused levels on its shorter side, so its sources sit within 0.15 um
    # of the line about which the two halves are mirrored
    if balanced:
        strips += [f"spare{index}" for index in range(len(gates) - len(strips))]
        gates += [f"spare{index}" for index in range(len(strips) - len(gates))]
    return Row("p", SOURCE, islands, strips, gates, lengths=lengths, bare=["mid"])


# bit buffers, the enable inverter and, in the n row, the TRIMR switch nearest the channel
def buffer_row(kind, rail):
    islands = [([rail, rail], [rail])]
    strips, gates = [rail], []
    for bit in range(BITS - 1, -1, -1):
        islands.append(([f"sl{bit}", rail, f"sr{bit}"], [f"T{bit}", f"sl{bit}"]))
        strips += [f"sl{bit}", f"sr{bit}"]
        gates += [f"T{bit}", f"sl{bit}"]
    islands.append((["enb", rail], ["EN"]))
    strips.append("enb")
    gates.append("EN")
    lengths = [BUFFER[1]] * len(islands)
    if kind == "n":
        islands.append(([rail, "TRIMR"], ["enb"]))
        lengths.append(HOLD[1])
        strips.append("TRIMR")
        gates.append("enb")
    islands.append(([rail, rail], [rail]))
    lengths.append(BUFFER[1])
    return Row(kind, BUFFER, islands, strips, gates + [rail], lvt=False, lengths=lengths)


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("runhush_trimdac")
    canvas = Canvas(cell)

    # unit array, its upper half the mirror image of the lower
    grid, rows = arrange(COLUMNS)
    dummy = array_row([None] * COLUMNS, "x")
    stack = [(dummy, False)]
    for r in range(rows):
        cells = [grid.get((r, c)) for c in range(COLUMNS)]
        stack.append((array_row(cells, r, balanced=r == rows // 2), r > rows // 2))
    stack.append((dummy, True))
    array = Region("p", stack, "VDD")

    # buffers and the TRIMR switch below the array's right end
    nmos = Region("n", [(buffer_row("n", "VSS"), False)], "VSS")
    pmos = Region("p", [(buffer_row("p", "VDD"), False)], "VDD")
    width = array.outer()[0]
    nmos.draw(canvas, width - nmos.outer()[0], 0)
    pmos_y = nmos.outer()[1] + REGION_GAP
    pmos.draw(canvas, width - pmos.outer()[0], pmos_y)
    array.draw(canvas, 0, pmos_y + pmos.outer()[1] + REGION_GAP)

    # channel trunks and their ports; enb and EN reach only the buffers, so they share
    # the columns of TRIML and IDAC, whose trunks end at the array's bottom row
    columns = [("TRIML", "enb"), ("TRIMR",), ("IDAC", "EN")]
    for bit in range(BITS - 1, -1, -1):
        columns += [(f"sl{bit}",), (f"sr{bit}",)]
    columns += [(f"T{bit}",) for bit in range(BITS - 1, -1, -1)]
    x = width + 2.0
    for column in columns:
        for net in column:
            tracks = array.track(net) + pmos.track(net) + nmos.track(net)
            low, high = trunk(canvas, x, tracks)
            if net in ("TRIML", "TRIMR", "IDAC"):
                canvas.pin("met3", net, x - TRUNK / 2, high - 0.6, x + TRUNK / 2, high)
            elif net == "EN" or net.startswith("T"):
                canvas.pin("met3", net, x - TRUNK / 2, low, x + TRUNK / 2, low + 0.6)
        x += CHANNEL_PITCH
    draw_tracks(canvas, [array, pmos, nmos])

    # supplies: the buffer well's ring meets the array's ring through met1
    for offset in (2.0, pmos.outer()[0] / 2, pmos.outer()[0] - 2.0):
        xs = width - pmos.outer()[0] + offset
        canvas.rect("met1", xs - 0.5, pmos.y_in1 + TAP / 2, xs + 0.5, array.y_in0 - TAP / 2)
    ring_pins(canvas, array, "VDD", nmos, "VSS")
    return library


def main():
    write(build, "runhush_trimdac")


if __name__ == "__main__":
    main()
