#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy  # noqa: E402

from boule import converter, density, model  # noqa: E402
from boule.cost import print_cpu_time  # noqa: E402
from boule.converter import Conditions, RunError, report, require  # noqa: E402
from boule.weights import half_weights, net_capacitance  # noqa: E402

sys.path.insert(0, str(converter.ROOT / "design"))
import cdac_geometry  # noqa: E402


def main():
    conditions = Conditions.from_environment()
    require(conditions.temperature is not None, "SIGNOFF_TEMP is unset")

    # WEIGHTS AND TOP PLATES
    halves = half_weights(conditions.netlist, "boule_cdac", cdac_geometry.ROW_UNITS)
    # The top-plate capacitance scales the LSB and the ramp alike, so it leaves the DNL of a
    # straight transfer unchanged. Each half takes the capacitance on its own top-plate net.
    capacitance = {half: net_capacitance(conditions.netlist, "boule_cdac", f"top{half}") for half in halves}
    parameters = model.Parameters([halves["p"][bit] for bit in range(converter.BITS)],
                                  [halves["n"][bit] for bit in range(converter.BITS)],
                                  capacitance["p"], capacitance["n"], conditions.vref, conditions.temperature,
                                  sampling_noise=False)
    print("model parameters: " + ", ".join(parameters.lines()))

    # CODE DENSITY
    folder = conditions.folder / "model"
    folder.mkdir(exist_ok=True)
    model.compile_model(folder)
    dnl, inl, missing = density.weight_linearity(folder, parameters)
    with open(conditions.folder / "weight_density.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "dnl_lsb", "inl_lsb"])
        writer.writerows([code, f"{dnl[code - 1]:.5f}", f"{inl[code - 1]:.5f}"] for code in range(1, 2 ** converter.BITS - 1))
    worst = int(numpy.argmax(numpy.abs(dnl))) + 1
    print(f"largest DNL {dnl[worst - 1]:+.3f} LSB at code {worst}")
    report({
        "dnl_lsb": float(numpy.max(numpy.abs(dnl))),
        "inl_lsb": float(numpy.max(numpy.abs(inl))),
        "missing_codes": missing,
        "ctop_p_ff": capacitance["p"] * 1e15,
        "ctop_n_ff": capacitance["n"] * 1e15,
    })


if __name__ == "__main__":
    try:
        main()
    except (RunError, model.ModelError, ValueError) as error:
        sys.exit(f"weight_dnl: {error}")
    finally:
        print_cpu_time()
