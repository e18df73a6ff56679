#!/usr/bin/env python3
"""Write boule_cdac.spice and boule_cdac_estimate.spice from the geometry table, and print the attenuation estimate."""

import math
from pathlib import Path

import cdac_geometry as geometry

HERE = Path(__file__).resolve().parent
BITS = 10

# EXTRACTION COEFFICIENTS
# From the sky130A Magic technology file, extract section, style ngspice: the nominal variant
# and the maximum-capacitance variant (hrhc). Sidewall and perimeter in aF/um, area in aF/um2.
# Magic takes sidewall coupling as sidewall / (spacing + offset) per um of facing edge.
COEFFICIENTS = {
    "nominal": {
        "m2_sidewall": 50.0, "m2_sidewall_offset": 0.30, "m2_area": 17.5, "m2_perimeter": 37.76,
        "m3_area": 12.37, "m3_perimeter": 40.99, "m3_over_m2": 86.19,
    },
    "hrhc": {
        "m2_sidewall": 40.2, "m2_sidewall_offset": 0.14, "m2_area": 23.5, "m2_perimeter": 46.03,
        "m3_area": 16.3, "m3_perimeter": 47.38, "m3_over_m2": 131.0,
    },
}

# Two terms follow Magic's fringe halo model, which has no closed form here. They were fitted
# to a trial Magic extraction (nominal) of one half drawn from this table.
SHIELDED_FRINGE = 0.047  # share of the perimeter fringe to substrate left beside a neighbour
SPINE_FRINGE_AF = 20.4  # spine to a finger exit that it crosses, on top of the overlap

# TOP-PLATE LOADS OUTSIDE THE ARRAY (fF per side)
WIRING_FF = 1.0  # met3 route from the spine to the switch and the comparator
SWITCH_FF = {"tt": 12.8, "ss_cold": 13.4}  # hold state, largest over 0.3 to 1.2 V on top
COMPARATOR_FF = 4.0  # input in reset

# DRIVERS
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DRIVER_N_WIDTH = 0.42
DRIVER_P_WIDTH = 0.84
DRIVER_LENGTH = 0.15


def sidewall(coefficients, spacing):
    return coefficients["m2_sidewall"] / (spacing + coefficients["m2_sidewall_offset"])


def top_sides(row):
    """Top fingers beside a row; the end-dummy rows have one."""
    return (row >= 1) + (row <= geometry.ROWS - 2)


def spine_crosses(row):
    bottom, top = geometry.spine_span()
    return bottom < (row + 0.5) * geometry.ROW_PITCH < top


def finger_to_top(coefficients, length, row):
    """Finger to its half's top plate, aF."""
    pad_spacing = (geometry.ROW_PITCH - geometry.FINGER_WIDTH - geometry.TOP_PAD_WIDTH) / 2
    end = (sidewall(coefficients, geometry.FINGER_SPACE) * (geometry.TOP_EXTENSION - geometry.TOP_PAD_LENGTH)
           + sidewall(coefficients, pad_spacing) * geometry.TOP_PAD_LENGTH)
    total = top_sides(row) * (sidewall(coefficients, geometry.FINGER_SPACE) * length + end)
    if spine_crosses(row):
        total += coefficients["m3_over_m2"] * geometry.SPINE_WIDTH * geometry.FINGER_WIDTH + SPINE_FRINGE_AF
    return total


def finger_to_substrate(coefficients, length, row):
    """Finger, exit and driver wiring to substrate, aF; neighbouring exits are lumped here."""
    drawn = length + geometry.exit_length(row)
    outer_edges = 2 - top_sides(row)
    fringe = coefficients["m2_perimeter"] * drawn * (top_sides(row) * SHIELDED_FRINGE + outer_edges)
    exit_neighbours = 2 if 0 < row < geometry.ROWS - 1 else 1
    exit_coupling = (exit_neighbours * sidewall(coefficients, geometry.ROW_PITCH - geometry.FINGER_WIDTH)
                     * (geometry.EXIT_LENGTH - geometry.TOP_EXTENSION))
    area = coefficients["m2_area"] * geometry.FINGER_WIDTH * drawn
    return area + fringe + exit_coupling + 1000 * geometry.DRIVER_WIRE_FF


def comb_to_substrate(coefficients):
    """Top fingers, pads and both spines of one half to substrate, aF."""
    top_fingers = geometry.ROWS - 1
    finger_length = geometry.ROW_LENGTH + 2 * geometry.TOP_EXTENSION
    fingers = top_fingers * finger_length * (
        coefficients["m2_area"] * geometry.FINGER_WIDTH
        + 2 * SHIELDED_FRINGE * coefficients["m2_perimeter"])
    pads = (top_fingers * 2 * geometry.TOP_PAD_LENGTH * (geometry.TOP_PAD_WIDTH - geometry.FINGER_WIDTH)
            * coefficients["m2_area"])
    bottom, top = geometry.spine_span()
    spine_length = top - bottom
    spines = 2 * spine_length * (coefficients["m3_area"] * geometry.SPINE_WIDTH
                                 + 2 * coefficients["m3_perimeter"])
    return fingers + pads + spines


def half_table(coefficients, half):
    """Per row: (row, kind, bit, Ca, Cb, Ca to substrate, Cb to substrate), aF."""
    rows = []
    for row, (kind, bit) in enumerate(geometry.ROW_UNITS[half]):
        length_a, length_b = geometry.finger_lengths(kind, bit)
        rows.append((row, kind, bit,
                     finger_to_top(coefficients, length_a, row), finger_to_top(coefficients, length_b, row),
                     finger_to_substrate(coefficients, length_a, row),
                     finger_to_substrate(coefficients, length_b, row)))
    return rows


def attenuation(coefficients, corner):
    """(sum of weights, total top plate, attenuation) of the P half, fF."""
    rows = half_table(coefficients, "p")
    weights = sum(a - b for _, kind, _, a, b, _, _ in rows if kind != "dummy") / 1000
    units = sum(a + b for _, _, _, a, b, _, _ in rows) / 1000
    total = units + comb_to_substrate(coefficients) / 1000 + WIRING_FF + SWITCH_FF[corner] + COMPARATOR_FF
    return weights, total, weights / total


def port_names():
    names = ["topp", "topn"]
    names += [f"dac{bit}" for bit in range(BITS)] + [f"dacn{bit}" for bit in range(BITS)]
    return names + ["vref", "vssa"]


def finger_names():
    return [f"{half}{row:02d}{side}" for half in geometry.HALVES for row in range(geometry.ROWS) for side in "ab"]


def wrap(words, first, indent="+ "):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = indent + word
        else:
            line += " " + word
    return "\n".join(lines + [line])


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def driver_lines():
    lines = [
        "* One inverter from VREF per finger. A unary finger carries about 5.8 fF, which the",
        f"* {DRIVER_N_WIDTH}/{DRIVER_LENGTH} nfet and {DRIVER_P_WIDTH}/{DRIVER_LENGTH} pfet charge with a time constant near 30 ps at",
        "* ss_cold. A full-scale code step settles to 0.1 LSB within 2 ns there, limited by",
        "* the VREF bond wire, so wider drivers would only draw more VREF charge. Dummy-row",
        "* drivers hold their fingers at ground.",
    ]
    for half in geometry.HALVES:
        lines += ["", f"* {half.upper()} HALF DRIVERS"]
        for finger, node in geometry.finger_inputs(half).items():
            lines.append(f"x{finger}_n {finger} {node} vssa vssa {NFET} w={DRIVER_N_WIDTH} "
                         f"l={DRIVER_LENGTH} {junctions(DRIVER_N_WIDTH)}")
            lines.append(f"x{finger}_p {finger} {node} vref vref {PFET} w={DRIVER_P_WIDTH} "
                         f"l={DRIVER_LENGTH} {junctions(DRIVER_P_WIDTH)}")
    return lines


def write_drivers(path):
    lines = ["* Generated by design/gen_cdac.py from design/cdac_geometry.py. Do not edit by hand.",
             "* Schematic of the drawn CDAC: the drivers, with every finger an internal net.", ""]
    lines.append(wrap(port_names(), ".subckt boule_cdac"))
    lines += ["", *driver_lines(), "", ".ends boule_cdac", ""]
    path.write_text("\n".join(lines))


def write_estimate(path, coefficients):
    lines = ["* Generated by design/gen_cdac.py from design/cdac_geometry.py. Do not edit by hand.",
             "* Stand-in for the drawn CDAC: its drivers and the wire load estimated for nominal metal.", ""]
    lines.append(wrap(port_names(), ".subckt boule_cdac_estimate"))
    lines += ["", *driver_lines()]
    for half in geometry.HALVES:
        top = f"top{half}"
        lines += ["", f"* {half.upper()} HALF WIRE LOAD"]
        for row, kind, bit, top_a, top_b, sub_a, sub_b in half_table(coefficients, half):
            for side, to_top, to_substrate in (("a", top_a, sub_a), ("b", top_b, sub_b)):
                finger = f"{half}{row:02d}{side}"
                lines.append(f"c{finger}_top {finger} {top} {to_top / 1000:.5f}f")
                lines.append(f"c{finger}_sub {finger} vssa {to_substrate / 1000:.5f}f")
        comb = comb_to_substrate(coefficients) / 1000
        lines.append(f"c{half}_comb {top} vssa {comb:.4f}f")
        lines.append(f"c{half}_wiring {top} vssa {WIRING_FF:.4f}f")
    lines += ["", ".ends boule_cdac_estimate", ""]
    path.write_text("\n".join(lines))


def report():
    nominal = COEFFICIENTS["nominal"]
    rows = half_table(nominal, "p")
    unary = next(r for r in rows if r[1] == "unary")
    lsb = next(r for r in rows if r[1] == "binary" and r[2] == 0)
    print(f"unit pair {(unary[3] + unary[4]) / 1000:.3f} fF, unary weight {(unary[3] - unary[4]) / 1000:.3f} fF, "
          f"ratio {(unary[3] - unary[4]) / (unary[3] + unary[4]):.3f}, LSB weight {(lsb[3] - lsb[4]) / 1000:.4f} fF")
    print(f"comb to substrate {comb_to_substrate(nominal) / 1000:.2f} fF, wiring {WIRING_FF} fF, "
          f"comparator {COMPARATOR_FF} fF per side")
    for metal, corner in (("nominal", "tt"), ("nominal", "ss_cold"), ("hrhc", "ss_cold")):
        weights, total, gain = attenuation(COEFFICIENTS[metal], corner)
        print(f"attenuation {gain:.4f} ({metal} metal, switch at {corner} {SWITCH_FF[corner]} fF): "
              f"weights {weights:.2f} fF over {total:.2f} fF, full scale {2 * 1.5 * gain:.3f} V")
    if attenuation(nominal, "ss_cold")[2] < 0.63:
        raise SystemExit("attenuation at ss_cold below 0.63")


def main():
    write_drivers(HERE / "boule_cdac.spice")
    write_estimate(HERE / "boule_cdac_estimate.spice", COEFFICIENTS["nominal"])
    report()


if __name__ == "__main__":
    main()
