* Top-plate sample switch of one side

.subckt boule_sample_switch vin top sample vdda vssa

* CLOCK PHASES
* The first inverter takes sample at its own logic level, which may sit 0.36 V off vdda.
xinv_p_n gate_p sample vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xinv_p_p gate_p sample vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xinv_n_n gate_n gate_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n_p gate_n gate_p vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TRANSMISSION GATE
* Near 0.9 V at ss and 1.62 V both devices sit close to threshold with body effect, so the
* width goes to the pfet, which carries the upper half of the input range.
xsw_n vin gate_n top vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_p vin gate_p top vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HALF-SIZE DUMMIES
xdum_n top gate_p top vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum_p top gate_n top vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends boule_sample_switch
