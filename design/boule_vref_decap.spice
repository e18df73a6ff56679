* VREF decoupling under the CDAC drivers, and the filtered VREF of the comparator's loop clock stage

.subckt boule_vref_decap vref vrep vssa

* MIM LAYER
* Six 30 um plates over the MOS array, about 11 pF.
xmim vref vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* DIRECT MOS
xmos_direct vssa vref vssa vssa sky130_fd_pr__nfet_01v8 w=70 l=8 nf=10 ad=20.3 as=20.3 pd=140.6 ps=140.6 m=4

* DAMPED MOS
* The series poly resistor sets the damping against the bond wire, which would otherwise ring
* at about 500 MHz with the whole 50 pF.
xdamp vref damped sky130_fd_pr__res_generic_po w=16 l=2
xmos_damped vssa damped vssa vssa sky130_fd_pr__nfet_01v8 w=70 l=8 nf=10 ad=20.3 as=20.3 pd=140.6 ps=140.6 m=6

* REPLICA SUPPLY
* The loop clock stage's replica finger driver and settling-margin pull-up take about 71 fC at
* each decision, 54 fC of it in the nanosecond before the comparator clock that the stage itself
* fires (ff_hot). Taken from vref, that charge held VREF 0.27 mV (0.18 LSB) low at every clock
* edge, and the bottom plates followed it. The stage runs from vrep instead: 2 kohm into 10.6 pF,
* a 21 ns time constant, so vref gives that charge back spread over the following decisions, at
* most 12 uA through the bond wire's 5 ohm. 1 kohm into 2 pF still left 0.15 LSB at ff_hot, and
* 5 kohm into 10 pF gained 0.01 LSB over 2 kohm, since the whole conversion's charge still
* crosses the bond wire. vrep sags by up to 24 mV within a conversion (tt, ff_hot), which only
* slows the replica and lengthens the margin, and it is back at vref long before the next
* sampling edge.
* high-resistance poly, w 1 um: 300 ohm of heads and 325 ohm/sq over 5.25 um of body, 2.0 kohm
xrrep vref vrep vssa sky130_fd_pr__res_high_po w=1 l=5
* 10.6 pF at 1.5 V: one MIM plate over two MOS units, the units of the sections above
xmimrep vrep vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmosrep vssa vrep vssa vssa sky130_fd_pr__nfet_01v8 w=70 l=8 nf=10 ad=20.3 as=20.3 pd=140.6 ps=140.6 m=2

.ends boule_vref_decap
