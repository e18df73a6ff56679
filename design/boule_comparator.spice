* INPUT PAIR AND TAIL
.subckt boule_comparator_pair dip din inp inn clk tail vssa
* Input pair: sizing table nfet_01v8_lvt l=0.5, W set by offset and by 5 fF of input in reset
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinp dip inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinn din inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends boule_comparator_pair

.subckt boule_comparator inp inn clkreq ready decision vdda vssa vddd vssd vrep
* vrep: VREF filtered for the loop clock stage (boule_vref_decap), so that the charge the stage
* takes just before each comparator clock edge stays off the VREF that the bottom plates hold.

* STRONGARM LATCH
* The input pair and tail are a subcircuit of their own, so the testbench's noise copy uses
* the same devices.
xpair dip din inp inn clk tail vssa boule_comparator_pair
* Latch at twice the minimum length, nfets 2 um and pfets 1 um wide: its threshold mismatch
* reaches the input divided only by the pair's gain, and the minimum-size latch took the
* comparator's offset sigma to 6.84 mV at tt against 5.79 mV now. A latch of W 3/2 um at
* L 0.5 um gave 5.70 mV with three times the output load, so little of the rest is the latch's.
xnlatp outn outp dip vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlatn outp outn din vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplatp outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplatn outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Integration capacitance: with the input pair held small for the top plate,
* this sets the noise.
xcintp vssa dip vssa vssa sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
xcintn vssa din vssa vssa sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* precharge, wide on dip and din to clear the last decision
xrsop outn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrson outp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsdp dip clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsdn din clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* The tail is precharged too. Left floating, it crept up through the input pair during reset,
* so the pair's gate charge, and with it the top plates, depended on the time since the last decision.
xrstail tail clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT DETECTORS
* Trip set well below the latch's metastable level, so the common-mode fall
* of both outputs during evaluation switches neither of them.
xdpone one outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnone one outn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpzero zero outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnzero zero outp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* held = NOR(zero, heldb), heldb = NOR(one, held)
xsp1 s1 zero vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 held heldb s1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1 held zero vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 held heldb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 s2 one vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp4 heldb held s2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn3 heldb one vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4 heldb held vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision out
xop1 decision heldb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon1 decision heldb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* READY DETECTOR
* differ = XOR(one, zero) as AOI21 of (one AND zero) and NOR(one, zero).
* Two gate delays behind the SR latch, so ready follows a held decision.
xnp1 n1 one vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnp2 neither zero n1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn1 neither one vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2 neither zero vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap1 a1 one vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xap2 a1 zero vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xap3 differ neither a1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xan1 differ one a2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xan2 a2 zero vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xan3 differ neither vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready out
xrp1 differb differ vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn1 differb differ vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 readyint differb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrn2 readyint differb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Ready leaves through two delay cells, so the decision leads it at the control's registers,
* and each ready pulse is longer by as much; the loop below starts from the delayed ready.
* With dlygate4sd3_1 alone the lead was 303 ps at ss, 1.60 V, -40 C, and the decision reached
* the routed control's code register 11 ps late; dlygate4sd1_1 raises the lead to 488 ps
* there and the shortest ready period from 7.32 to 7.74 ns (flow/allowance.py).
xreadydelay readyint vssd vssd vddd vddd readymid sky130_fd_sc_hd__dlygate4sd3_1
xreadydelay2 readymid vssd vssd vddd vddd ready sky130_fd_sc_hd__dlygate4sd1_1

* LOOP CLOCK STAGE
* Replica of the routed control's path from ready to a finger, cell for cell: the conv gate,
* a two-level clock tree, a register, the force mux and a port cell into a dac line, then a
* finger driver on vrep. The tree and the port cell are a quarter and a third of the routed
* control's clkbuf_16 and buf_12, each into that share of its routed load, so they keep its
* delays at a quarter of its switched charge; the mux is the control's own mux2i_1 into the
* routed port cell's input load. Two delay cells add margin. flow/allowance.py times this
* chain, from arm to drive, in the same Liberty view as the routed control and bounds the
* control by it.
xarm ready clkreq vssd vssd vddd vddd arm sky130_fd_sc_hd__and2b_1
* conv gate, its other input held high
xgatecopy arm vddd vssd vssd vddd vddd step sky130_fd_sc_hd__and2_1
* Margin. The replica's register output rises, so its mux output falls, the mux's fast edge,
* while the control's slowest path is a register output falling into ten gates and the mux
* output rising into the port cell. The two delay cells cover that and leave 10% over the
* routed path at ss_n40C_1v60 and 16% or more at the other Liberty files (flow bench).
xmargin step vssd vssd vddd vddd stepmid sky130_fd_sc_hd__dlygate4sd3_1
xmargin2 stepmid vssd vssd vddd vddd steplate sky130_fd_sc_hd__dlygate4sd3_1
xtreeroot steplate vssd vssd vddd vddd treeroot sky130_fd_sc_hd__clkbuf_4
xtreeleaf treeroot vssd vssd vddd vddd treeleaf sky130_fd_sc_hd__clkbuf_4
* a quarter of the routed leaf's 33 fF of clock pins and wiring, with the register's pin
xtreeload treeleaf vssd sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xreg treeleaf vddd arm vssd vssd vddd vddd started sky130_fd_sc_hd__dfrtp_1
xmux started vssd vssd vssd vssd vddd vddd pick sky130_fd_sc_hd__mux2i_1
* the routed mux output carries 11 fF: a buf_12 input and its wire
xpickload pick vssd sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xport pick vssd vssd vddd vddd drive sky130_fd_sc_hd__buf_4
* a third of the routed dac line's 122 fF of driver gates and bus wiring
xportload drive vssd sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35

* replica driver, rising edge as the slower one of the CDAC's driver
xfp finger drive vrep vrep sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn finger drive vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one finger and its wiring, estimate
cfinger finger vssa 6f

* level check and settling margin
xcp1 low finger vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn1 low finger vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Margin for the top plate to settle after the finger: the same pull-up into a
* MIM load several fingers large, so it tracks the driver and the cap corner
* and, like the replica, ignores vdda and vddd. Wide pull-down resets it fast.
xmp slow low vrep vrep sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn slow low vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcap slow vssa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcp2 late slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn2 late slow vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp3 settled late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn3 settled late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLOCK GATE
* Started is in the gate because it falls one reset delay after arm, well
* before the replica has discharged, so a short arm low can't leave a stale
* settled that would fire the next clock early.
xgp1 clkb arm vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2 clkb started vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3 clkb settled vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1 clkb arm g1 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgn2 g1 started g2 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgn3 g2 settled vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* clock driver
xkp clk clkb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn clk clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends boule_comparator
