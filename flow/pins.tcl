# Pin sides of the SAR control: the dac lines face the CDAC's driver column, the
# comparator's pins face the comparator, and the rest face the chip's logic.
set_io_pin_constraint -pin_names {dac[*] dac_n[*]} -region bottom:*
set_io_pin_constraint -pin_names {ready comp clkreq} -region left:*
set_io_pin_constraint -pin_names {sample rst_n test force_code[*] data[*] eoc decision} -region top:*
