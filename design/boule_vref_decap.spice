* VREF decoupling under the CDAC drivers

.subckt boule_vref_decap vref vssa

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

.ends boule_vref_decap
