"""Geometry of the CDAC unit array, shared by the netlist generator and the layout script."""

# Lengths are in um. A half is drawn with x along the rows and y across them. Row r has its
# bottom fingers on the track at y = (r + 0.5) * ROW_PITCH, and top finger t runs between rows
# t and t + 1 at y = (t + 1) * ROW_PITCH, so the end-dummy rows see the top plate on their
# inner side only.

# FINGERS
FINGER_LAYER = "met2"
FINGER_WIDTH = 0.14
FINGER_SPACE = 0.21  # leaves room for the via2 pads at the top finger ends
ROW_PITCH = 0.70
ROW_LENGTH = 30.0  # finger a, gap and finger b
FINGER_GAP = 0.28  # between the collinear fingers a and b
LSB_LENGTH = 0.83  # length difference La - Lb of bit 0

# TOP-PLATE COMB
# Top fingers run past both row ends by TOP_EXTENSION and widen there into a via2 pad under
# a met3 spine, one spine at each end, so each finger's outer end sees the same comb.
TOP_EXTENSION = 0.485
TOP_PAD_WIDTH = 0.28
TOP_PAD_LENGTH = 0.37  # from the outer end of the top finger
VIA_LAYER = "via2"
VIA_SIZE = 0.20
VIA_OFFSET = 0.085  # from the outer end of the pad
SPINE_LAYER = "met3"
SPINE_WIDTH = 0.33
SPINE_OFFSET = 0.02  # from the outer end of the top finger

# BOTTOM-FINGER EXITS
# Finger a leaves at x < 0 and finger b at x > ROW_LENGTH, on its own track, under the spine,
# to the driver column at that end.
EXIT_LENGTH = 1.5  # beyond the row end
DRIVER_WIRE_FF = 0.5  # per finger, exit via and driver drain wiring to substrate

# ROWS
ROWS = 38
DUMMY_ROWS = (0, 37)
CENTRE_ROWS = {  # binary bits and the single unit of bit 5
    16: ("binary", 1),
    17: ("binary", 3),
    18: ("unary", 5),
    19: ("binary", 4),
    20: ("binary", 2),
    21: ("binary", 0),
}
# Unary pairs from the centre outward; pair k takes rows 16 - k and 21 + k (k = 1 .. 15), so
# every unary bit is symmetric about the centre and a linear gradient cancels.
PAIR_BITS = (9, 8, 9, 7, 9, 8, 9, 6, 9, 8, 9, 7, 9, 8, 9)


def row_units():
    """Return (kind, bit) for rows 0 .. ROWS - 1; kind is dummy, unary or binary."""
    units = {row: ("dummy", None) for row in DUMMY_ROWS}
    units.update(CENTRE_ROWS)
    for k, bit in enumerate(PAIR_BITS, start=1):
        units[16 - k] = ("unary", bit)
        units[21 + k] = ("unary", bit)
    return [units[row] for row in range(ROWS)]


def length_difference(kind, bit):
    """La - Lb of a row in um; dummy rows are drawn as unary units."""
    if kind == "binary":
        return LSB_LENGTH * 2 ** bit
    return LSB_LENGTH * 32


def finger_lengths(kind, bit):
    """(La, Lb) of a row in um, on the 5 nm grid."""
    total = ROW_LENGTH - FINGER_GAP
    difference = length_difference(kind, bit)
    return round((total + difference) / 2, 3), round((total - difference) / 2, 3)


# The P and N halves are drawn alike, side by side.
HALVES = ("p", "n")
ROW_UNITS = {half: row_units() for half in HALVES}
