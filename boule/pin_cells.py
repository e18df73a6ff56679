"""Kit cells of the control's pins that only the bench sees, and the ngspice run of their delays.

The control's view leaves out the buf_1 of each pin that the bench alone drives (sample, rst_n,
test, force0 to force9) and the buf_2 of each output that only the bench loads (data0 to data9,
eoc, decision). Each cell's delay at the corner moves onto its bridge, measured here as the bench
drives and loads the pins.
"""

EDGE = 100e-12  # logic edges of the bench's sources
OHMS = 50  # series resistance of each bench source
LOAD = 20e-15  # bench load on each output pin
RAMP = 50e-12  # the output bridge's ramp into the cell

NAMES = ("pin_in_rise", "pin_in_fall", "pin_out_rise", "pin_out_fall")


def lines(supply, vddd="vddd", vssd="vssd"):
    """Deck lines: a buf_1 driven as the bench drives a pin, and a buf_2 into the bench's load."""
    half = supply / 2
    cell = f"{vssd} {vssd} {vddd} {vddd}"
    return [
        "* BENCH PINS",
        f"vpin pin_source 0 pulse(0 {supply} 1n {EDGE} {EDGE} 4n 10n)",
        f"rpin pin_source pin {OHMS}",
        f"xpin_in pin {cell} pin_cell sky130_fd_sc_hd__buf_1",
        f"vpin_drive pin_drive 0 pwl(0 0 1n 0 {1e-9 + RAMP:.6g} {supply} 5n {supply} {5e-9 + RAMP:.6g} 0)",
        f"xpin_out pin_drive {cell} pin_out sky130_fd_sc_hd__buf_2",
        f"cpin_out pin_out 0 {LOAD}",
        f".meas tran pin_in_rise trig v(pin) val={half} rise=1 targ v(pin_cell) val={half} rise=1",
        f".meas tran pin_in_fall trig v(pin) val={half} fall=1 targ v(pin_cell) val={half} fall=1",
        f".meas tran pin_out_rise trig v(pin_drive) val={half} rise=1 targ v(pin_out) val={half} rise=1",
        f".meas tran pin_out_fall trig v(pin_drive) val={half} fall=1 targ v(pin_out) val={half} fall=1",
    ]


def params(delays, source):
    """.param lines of the bench-pin delays in seconds, with a comment naming the run."""
    return [
        f"* Delays of the bench pins' kit cells (buf_1 in, buf_2 out), {source}.",
        f".param ctrl_pin_in_rise={delays['pin_in_rise']:.4e}",
        f".param ctrl_pin_in_fall={delays['pin_in_fall']:.4e}",
        f".param ctrl_pin_out_rise={delays['pin_out_rise']:.4e}",
        f".param ctrl_pin_out_fall={delays['pin_out_fall']:.4e}",
    ]
