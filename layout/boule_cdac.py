#!/usr/bin/env python3
"""Draw the CDAC core, both halves with their driver columns, from the geometry table."""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import cdac_geometry as geometry  # noqa: E402

OUTPUT = ROOT / "build" / "layout" / "boule_cdac.gds"

LAYERS = {  # GDS layer, datatype
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# DRIVER CELL
# Origin at the output via over the nfet drain, gate along x, pfet towards +x. The gate sits
# below the track so that the poly contact meets the input wire on the half-pitch track.
INPUT = (0.51, -0.35)
SOURCE_Y = -0.43
PTAP_X = -0.65
NTAP_X = geometry.DRIVER_AXIS
TAP_WIDTH = 0.34
DIFF_Y = (-0.555, 0.125)
NFET_X = (-0.21, 0.21)
PFET_X = (0.84, 1.68)  # leaves the poly contact 0.245 from the pdiff
PFET_CONTACTS = (1.09, 1.48)
CONTACT = 0.17
VIA1 = 0.15
PAD1 = (0.32, 0.28)  # met1 over mcon and via1
PAD2 = (0.32, 0.26)  # met2 over via1

# COLUMN AND BUSES
STRIP_Y = (-0.5, 26.75)  # implants, wells and taps of a column
TAP_Y = (-0.3, 26.55)
RAIL_WIDTH = 0.34
BUS_FIRST = 8.0  # row end to the first input bus line
BUS_PITCH = 0.46
BUS_WIDTH = 0.26
BOTTOM_FIRST = -1.2  # y of the first cross-block bus line
BOTTOM_PITCH = 0.5
STRAPS = {"vssa": (27.1, 27.8), "vref": (28.1, 28.8)}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYERS[layer][0],
                             datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def via1_stack(cell, x, y):
    """via1 with its met1 and met2 pads."""
    square(cell, "via1", x, y, VIA1)
    box(cell, "met1", x - PAD1[0] / 2, y - PAD1[1] / 2, x + PAD1[0] / 2, y + PAD1[1] / 2)
    box(cell, "met2", x - PAD2[0] / 2, y - PAD2[1] / 2, x + PAD2[0] / 2, y + PAD2[1] / 2)


def driver_cell():
    cell = gdstk.Cell("boule_cdac_driver")
    box(cell, "diff", NFET_X[0], DIFF_Y[0], NFET_X[1], DIFF_Y[1])
    box(cell, "diff", PFET_X[0], DIFF_Y[0], PFET_X[1], DIFF_Y[1])
    box(cell, "poly", NFET_X[0] - 0.13, -0.29, PFET_X[1] + 0.13, -0.14)

    # POLY CONTACT
    x, y = INPUT
    box(cell, "poly", x - 0.165, y - 0.135, x + 0.165, -0.215)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    square(cell, "licon", x, y, CONTACT)
    box(cell, "li", x - 0.165, y - 0.085, x + 0.185, y + 0.085)
    square(cell, "mcon", x, y, CONTACT)
    via1_stack(cell, x, y)

    # DIFFUSION CONTACTS
    for cx in (0.0, *PFET_CONTACTS):
        square(cell, "licon", cx, 0.0, CONTACT)
        square(cell, "licon", cx, SOURCE_Y, CONTACT)
    for cx in (PTAP_X, NTAP_X):
        square(cell, "licon", cx, SOURCE_Y, CONTACT)
        square(cell, "mcon", cx, SOURCE_Y, CONTACT)
    box(cell, "li", -0.165, -0.085, PFET_CONTACTS[1] + 0.165, 0.085)
    box(cell, "li", PTAP_X - 0.165, SOURCE_Y - 0.085, 0.165, SOURCE_Y + 0.085)
    box(cell, "li", PFET_CONTACTS[0] - 0.165, SOURCE_Y - 0.085, NTAP_X + 0.165, SOURCE_Y + 0.085)
    square(cell, "mcon", 0.0, 0.0, CONTACT)
    via1_stack(cell, 0.0, 0.0)
    return cell


# DRIVER COLUMNS
# Each column holds two sub-columns mirrored about a shared n-well and VREF rail. A driver is
# two row pitches tall, so the inner sub-column drives the even rows and the outer one the odd
# rows. Every exit leaves the row end on its own track with the same neighbours up to the inner
# sub-column, and an odd row's exit runs on over the inner drivers, between their pads, to the
# outer one. The input wires run outward on the half-pitch tracks to the bus lines.
def subcolumn_origins():
    inner = geometry.EXIT_LENGTH
    return inner, inner + 2 * geometry.DRIVER_AXIS


def column_strips(cell, place):
    """Wells, implants, taps and supply rails of one column; place maps u to x."""
    inner, _ = subcolumn_origins()
    axis = inner + geometry.DRIVER_AXIS

    def mirrored(low, high):
        return [(inner + low, inner + high), (2 * axis - inner - high, 2 * axis - inner - low)]

    def strip(layer, u0, u1, y0=STRIP_Y[0], y1=STRIP_Y[1]):
        box(cell, layer, place(u0), y0, place(u1), y1)

    for low, high in mirrored(PTAP_X - TAP_WIDTH / 2, PTAP_X + TAP_WIDTH / 2):
        strip("tap", low, high, *TAP_Y)
        strip("met1", low, high, TAP_Y[0], STRAPS["vssa"][1])
    for low, high in mirrored(PTAP_X - TAP_WIDTH / 2 - 0.125, -0.345):
        strip("psdm", low, high)
    for low, high in mirrored(-0.345, NFET_X[1] + 0.125):
        strip("nsdm", low, high)
    for low, high in mirrored(PFET_X[0] - 0.125, NTAP_X - 0.305):
        strip("psdm", low, high)
    strip("nsdm", axis - 0.305, axis + 0.305)
    strip("tap", axis - TAP_WIDTH / 2, axis + TAP_WIDTH / 2, *TAP_Y)
    strip("met1", axis - RAIL_WIDTH / 2, axis + RAIL_WIDTH / 2, TAP_Y[0], STRAPS["vref"][1])
    strip("nwell", inner + PFET_X[0] - 0.18, 2 * axis - inner - PFET_X[0] + 0.18)

    for net, u in (("vssa", inner + PTAP_X), ("vssa", 2 * axis - inner - PTAP_X), ("vref", axis)):
        low, high = STRAPS[net]
        for y in ((low + high) / 2 - 0.16, (low + high) / 2 + 0.16):
            square(cell, "via1", place(u), y, VIA1)


def track(row):
    return (row + 0.5) * geometry.ROW_PITCH


def draw_column(top, driver, place, outward, inputs, bus_x):
    """One driver column: cells, strips, exits' via ends and input wires to their bus lines."""
    inner, outer = subcolumn_origins()
    axis = inner + geometry.DRIVER_AXIS
    column_strips(top, place)
    wires = {}
    for row, net in enumerate(inputs.values()):
        y = track(row)
        origin = inner if row % 2 == 0 else outer
        # The pfet of an inner driver points outward and that of an outer driver inward.
        flip = (row % 2 == 0) != (outward > 0)
        top.add(gdstk.Reference(driver, (place(origin), y), rotation=math.pi if flip else 0,
                                x_reflection=flip))
        start = place(origin + INPUT[0] if row % 2 == 0 else origin - INPUT[0])
        wire_y = y + INPUT[1]
        if net == "vref":
            stop = place(axis)
            via1_stack(top, stop, wire_y)
        else:
            stop = bus_x[net]
            square(top, "via1", stop, wire_y, VIA1)
            box(top, "met2", stop - PAD2[0] / 2, wire_y - PAD2[1] / 2, stop + PAD2[0] / 2, wire_y + PAD2[1] / 2)
            wires.setdefault(net, []).append(wire_y)
        box(top, "met2", start, wire_y - 0.07, stop, wire_y + 0.07)
    return wires


# UNIT ARRAY
def draw_half(top, half, x0):
    """Fingers, comb and spines of one half with the left edge of its rows at x0."""
    pitch = geometry.ROW_PITCH
    end = geometry.ROW_LENGTH
    for t in range(geometry.ROWS - 1):
        y = (t + 1) * pitch
        half_width = geometry.FINGER_WIDTH / 2
        box(top, "met2", x0 - geometry.TOP_EXTENSION, y - half_width, x0 + end + geometry.TOP_EXTENSION, y + half_width)
        for outer, sign in ((x0 - geometry.TOP_EXTENSION, 1), (x0 + end + geometry.TOP_EXTENSION, -1)):
            box(top, "met2", outer, y - geometry.TOP_PAD_WIDTH / 2, outer + sign * geometry.TOP_PAD_LENGTH,
                y + geometry.TOP_PAD_WIDTH / 2)
            via = outer + sign * geometry.VIA_OFFSET
            box(top, "via2", via, y - geometry.VIA_SIZE / 2, via + sign * geometry.VIA_SIZE, y + geometry.VIA_SIZE / 2)
    bottom, upper = geometry.spine_span()
    for outer, sign in ((x0 - geometry.TOP_EXTENSION, 1), (x0 + end + geometry.TOP_EXTENSION, -1)):
        spine = outer + sign * geometry.SPINE_OFFSET
        box(top, "met3", spine, bottom, spine + sign * geometry.SPINE_WIDTH, upper)
    label(top, "met3", f"top{half}", x0 - geometry.TOP_EXTENSION + geometry.SPINE_OFFSET + geometry.SPINE_WIDTH / 2,
          (bottom + upper) / 2)

    # BOTTOM FINGERS AND EXITS
    for row, (kind, bit) in enumerate(geometry.ROW_UNITS[half]):
        y = track(row)
        length_a, length_b = geometry.finger_lengths(kind, bit)
        exit_length = geometry.exit_length(row)
        half_width = geometry.FINGER_WIDTH / 2
        box(top, "met2", x0 - exit_length, y - half_width, x0 + length_a, y + half_width)
        start_b = x0 + length_a + geometry.FINGER_GAP
        box(top, "met2", start_b, y - half_width, x0 + end + exit_length, y + half_width)
        label(top, "met2", f"{half}{row:02d}a", x0 + length_a / 2, y)
        label(top, "met2", f"{half}{row:02d}b", start_b + length_b / 2, y)


def bus_order(left, right):
    """Bus nets in one region: those of the left column only, shared, then the right column's only."""
    def key(net):
        return (net.rstrip("0123456789"), int(net[len(net.rstrip("0123456789")):]))

    nets = set(left) | set(right)
    return (sorted(nets - set(right), key=key) + sorted(set(left) & set(right), key=key)
            + sorted(set(right) - set(left), key=key))


def column_inputs(half, side):
    inputs = geometry.finger_inputs(half)
    return {finger: net for finger, net in inputs.items() if finger.endswith(side)}


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("boule_cdac")
    driver = driver_cell()
    library.add(top, driver)

    # PLACEMENT
    # The halves sit side by side with the b column of P and the a column of N sharing the bus
    # region between them, so only the nets of the outer columns cross the block.
    columns = [("p", "a"), ("p", "b"), ("n", "a"), ("n", "b")]
    nets = {column: sorted({n for n in column_inputs(*column).values() if n != "vref"}) for column in columns}
    regions = [bus_order([], nets["p", "a"]), bus_order(nets["p", "b"], nets["n", "a"]), bus_order(nets["n", "b"], [])]
    left_span = BUS_FIRST + (len(regions[0]) - 1) * BUS_PITCH
    middle_span = 2 * BUS_FIRST + (len(regions[1]) - 1) * BUS_PITCH
    origins = {"p": left_span + 1.0}
    origins["n"] = origins["p"] + geometry.ROW_LENGTH + middle_span
    end = geometry.ROW_LENGTH
    region_x = [
        {net: origins["p"] - BUS_FIRST - k * BUS_PITCH for k, net in enumerate(regions[0])},
        {net: origins["p"] + end + BUS_FIRST + k * BUS_PITCH for k, net in enumerate(regions[1])},
        {net: origins["n"] + end + BUS_FIRST + k * BUS_PITCH for k, net in enumerate(regions[2])},
    ]

    # ARRAY AND COLUMNS
    wires = [{}, {}, {}]
    for index, (half, side) in enumerate(columns):
        x0 = origins[half]
        if side == "a":
            def place(u, x0=x0):
                return x0 - u
            outward = -1
        else:
            def place(u, x0=x0):
                return x0 + end + u
            outward = 1
        region = (index + 1) // 2
        found = draw_column(top, driver, place, outward, column_inputs(half, side), region_x[region])
        for net, ys in found.items():
            wires[region].setdefault(net, []).extend(ys)
    for half in geometry.HALVES:
        draw_half(top, half, origins[half])
    check_middle_wires(region_x[1])

    # BUS LINES
    shared = sorted({net for region in region_x for net in region if sum(net in r for r in region_x) > 1},
                    key=lambda net: (net[:-1], net))
    cross_y = {net: BOTTOM_FIRST - k * BOTTOM_PITCH for k, net in enumerate(shared)}
    for region, positions in enumerate(region_x):
        for net, x in positions.items():
            ys = wires[region].get(net, [])
            low = min(ys + [cross_y.get(net, min(ys))]) - 0.2
            high = max(ys) + 0.2
            box(top, "met1", x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, high)
            if net in cross_y:
                square(top, "via1", x, cross_y[net], VIA1)
            else:
                label(top, "met1", net, x, low + 0.2)
    for net, y in cross_y.items():
        xs = [positions[net] for positions in region_x if net in positions]
        box(top, "met2", min(xs) - 0.23, y - BUS_WIDTH / 2, max(xs) + 0.23, y + BUS_WIDTH / 2)
        label(top, "met2", net, (min(xs) + max(xs)) / 2, y)

    # SUPPLY STRAPS
    right = origins["n"] + end + BUS_FIRST
    for net, (low, high) in STRAPS.items():
        box(top, "met2", 0.0, low, right, high)
        label(top, "met2", net, right / 2, (low + high) / 2)
    return library


def check_middle_wires(positions):
    """Wires from both sides of the shared bus region must not meet on one track unless on one net."""
    pb, na = column_inputs("p", "b"), column_inputs("n", "a")
    for row in range(geometry.ROWS):
        left, right = pb[f"p{row:02d}b"], na[f"n{row:02d}a"]
        if "vref" in (left, right) or left == right:
            continue
        if positions[left] + PAD2[0] / 2 + 0.14 > positions[right] - PAD2[0] / 2:
            raise SystemExit(f"row {row}: input wires of {left} and {right} cross in the middle bus region")


def main():
    library = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0) / 1e6:.5f} mm2")


if __name__ == "__main__":
    main()
