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
SPINE_END = 0.065  # met3 past the outermost via2, top and bottom

# BOTTOM-FINGER EXITS AND DRIVER COLUMNS
# Finger a leaves at x < 0 and finger b at x > ROW_LENGTH, on its own track, under the spine,
# to the driver column at that end. An inverter is two row pitches tall, so each column holds
# two staggered sub-columns: even rows drive from the inner one and odd rows from the outer
# one, whose exits pass over the inner sub-column on the same track.
EXIT_LENGTH = 2.45  # row end to the output via of an inner driver
DRIVER_AXIS = 2.12  # inner driver output to the shared n-tap, the mirror axis of the sub-columns
DRIVER_WIRE_FF = 0.5  # per finger, via stack and driver drain wiring to substrate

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


def exit_length(row):
    """Drawn met2 from the row end to the finger's driver output, um."""
    return EXIT_LENGTH if row % 2 == 0 else EXIT_LENGTH + 2 * DRIVER_AXIS


def spine_span():
    """(bottom, top) of a met3 spine, in y."""
    return (ROW_PITCH - VIA_SIZE / 2 - SPINE_END,
            (ROWS - 1) * ROW_PITCH + VIA_SIZE / 2 + SPINE_END)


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


# DRIVER INPUTS
def driver_inputs(half, kind, bit):
    """Inputs of the drivers of fingers a and b; the P half takes the complement code."""
    if kind == "dummy":
        return "vref", "vref"  # holds the dummy fingers at ground
    if half == "p":
        return f"dac{bit}", f"dacn{bit}"
    return f"dacn{bit}", f"dac{bit}"


def finger_inputs(half):
    """{finger net: driver input} of one half."""
    inputs = {}
    for row, (kind, bit) in enumerate(ROW_UNITS[half]):
        for side, node in zip("ab", driver_inputs(half, kind, bit)):
            inputs[f"{half}{row:02d}{side}"] = node
    return inputs
