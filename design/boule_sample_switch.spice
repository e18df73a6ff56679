* Top-plate sample switch of one side

.subckt boule_sample_switch vin top sample vdda vssa

* CLOCK PHASES
* Eight, six and four times the delay table's unit inverter. Fast gate edges leave less of the
* channel charge to the dummies' error. The third stage turns the nfet dummy on only after the
* nfet has opened.
xinv1_n gate_p sample vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xinv1_p gate_p sample vdda vdda sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xinv2_n gate_n gate_p vssa vssa sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xinv2_p gate_n gate_p vdda vdda sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xinv3_n gate_d gate_n vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv3_p gate_d gate_n vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* WELL-JOIN DELAY
* The weak pull-up into the MOS capacitor holds the wells on the rails for about 20 ns at ss_cold
* after tracking starts, while the gate pulls the top plate to the new input. Joining earlier
* would forward-bias the drain junctions by up to 0.9 V. The fall stays fast.
xdelay_n late gate_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay_p late gate_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_c vssa late vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WELL-JOIN PHASE
* Taken from gate_n, so the wells leave the input two stages after the gate has opened.
xnand_pa apart gate_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_pb apart late vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_na apart gate_n nand_mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_nb nand_mid late vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin_n join apart vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin_p join apart vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrelease_n release join vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_p release join vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TRANSMISSION GATE
* Two fingers each around a shared drain, so the top plate sees half the drain area. Widths are
* set by ss_cold records at the 26 fF top-plate line. The pfet is three times the nfet, which
* roughly matches their mobilities.
xsw_na top gate_n vin pwell sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xsw_nb top gate_n vin pwell sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xsw_pa top gate_p vin nwell sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.29 ps=12.58
xsw_pb top gate_p vin nwell sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.29 ps=12.58

* HALF-SIZE DUMMIES
* In wells of their own on the rails, outside the switched wells, so the well step after sampling
* does not move their thresholds. Wells tied to the top plate would add 7 fF over the 26 fF line.
xdum_n top gate_d top vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum_p top gate_n top vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SWITCHED WELLS
* Small transmission gates tie each well to the input while joined; each sits in the well it ties.
xtie_pwell_n pwell join vin pwell sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie_pwell_p pwell release vin nwell sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtie_nwell_n nwell join vin pwell sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie_nwell_p nwell release vin nwell sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrail_pwell pwell release vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrail_nwell nwell join vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WELL JUNCTIONS
* Areas and perimeters in um2 and um, estimated from the devices with the kit's well enclosures.
* The p-well holds the nfet fingers, its ties and a tap (3.2 x 3.2 um); the deep n-well adds a
* 1.03 um ring (5.3 x 5.3 um); the n-well holds the pfet fingers, its ties and a tap (7.0 x 2.6 um).
dpwell pwell vdda boule_pw2dn area=10.2 pj=12.8
ddeep vssa vdda boule_ps2dn area=28.1 pj=21.2
dnwell vssa nwell boule_ps2nw area=18.1 pj=19.1

.ends boule_sample_switch
