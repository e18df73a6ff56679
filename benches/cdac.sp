CDAC full-scale step and sampled capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/boule_cdac.spice
.include $ROOT/design/boule_sample_switch.spice
.include $ROOT/design/boule_vref_decap.spice
.include $ROOT/design/boule_comparator.spice


* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rrefwire vrefsrc vrefwire 5
lrefwire vrefwire vrefpad 2n
crefpad vrefpad 0 1p
xdecap vrefpad vrep 0 boule_vref_decap

* INPUTS
* Both inputs step from 0.70 V to the 0.75 V common mode at 5 ns while the switches track,
* and the charge through the ammeters over that step gives the sampled capacitance. The
* ammeters sit between each switch and its top plate, so the switch's own input-side
* diffusion is not counted.
vinp inpsrc 0 pwl(0 0.70 5n 0.70 5.1n 0.75)
vinn innsrc 0 pwl(0 0.70 5n 0.70 5.1n 0.75)
rinp inpsrc inp 500
rinn innsrc inn 500
cinp inp 0 0.5p
cinn inn 0 0.5p

* SAMPLE
* Tracks until 50 ns, then holds for the code steps.
vsample samplesrc 0 pulse({vdd} 0 50n 100p 100p 1u 2u)
rsample samplesrc sample 50
xswitchp inp topp_switch sample vdda 0 boule_sample_switch
xswitchn inn topn_switch sample vdda 0 boule_sample_switch
vmeterp topp_switch topp 0
vmetern topn_switch topn 0

* CODE
* Code 512 while tracking, code 0 from 60 ns and code 1023 from 90 ns, through kit buffers on vddd.
vdac0 dac0src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac0 dac0src dac0in 50
xdac0 dac0in 0 0 vddd vddd dac0 sky130_fd_sc_hd__buf_2
vdacn0 dacn0src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn0 dacn0src dacn0in 50
xdacn0 dacn0in 0 0 vddd vddd dacn0 sky130_fd_sc_hd__buf_2
vdac1 dac1src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac1 dac1src dac1in 50
xdac1 dac1in 0 0 vddd vddd dac1 sky130_fd_sc_hd__buf_2
vdacn1 dacn1src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn1 dacn1src dacn1in 50
xdacn1 dacn1in 0 0 vddd vddd dacn1 sky130_fd_sc_hd__buf_2
vdac2 dac2src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac2 dac2src dac2in 50
xdac2 dac2in 0 0 vddd vddd dac2 sky130_fd_sc_hd__buf_2
vdacn2 dacn2src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn2 dacn2src dacn2in 50
xdacn2 dacn2in 0 0 vddd vddd dacn2 sky130_fd_sc_hd__buf_2
vdac3 dac3src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac3 dac3src dac3in 50
xdac3 dac3in 0 0 vddd vddd dac3 sky130_fd_sc_hd__buf_2
vdacn3 dacn3src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn3 dacn3src dacn3in 50
xdacn3 dacn3in 0 0 vddd vddd dacn3 sky130_fd_sc_hd__buf_2
vdac4 dac4src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac4 dac4src dac4in 50
xdac4 dac4in 0 0 vddd vddd dac4 sky130_fd_sc_hd__buf_2
vdacn4 dacn4src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn4 dacn4src dacn4in 50
xdacn4 dacn4in 0 0 vddd vddd dacn4 sky130_fd_sc_hd__buf_2
vdac5 dac5src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac5 dac5src dac5in 50
xdac5 dac5in 0 0 vddd vddd dac5 sky130_fd_sc_hd__buf_2
vdacn5 dacn5src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn5 dacn5src dacn5in 50
xdacn5 dacn5in 0 0 vddd vddd dacn5 sky130_fd_sc_hd__buf_2
vdac6 dac6src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac6 dac6src dac6in 50
xdac6 dac6in 0 0 vddd vddd dac6 sky130_fd_sc_hd__buf_2
vdacn6 dacn6src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn6 dacn6src dacn6in 50
xdacn6 dacn6in 0 0 vddd vddd dacn6 sky130_fd_sc_hd__buf_2
vdac7 dac7src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac7 dac7src dac7in 50
xdac7 dac7in 0 0 vddd vddd dac7 sky130_fd_sc_hd__buf_2
vdacn7 dacn7src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn7 dacn7src dacn7in 50
xdacn7 dacn7in 0 0 vddd vddd dacn7 sky130_fd_sc_hd__buf_2
vdac8 dac8src 0 pwl(0 0 60n 0 60.1n 0 90n 0 90.1n {vdd})
rdac8 dac8src dac8in 50
xdac8 dac8in 0 0 vddd vddd dac8 sky130_fd_sc_hd__buf_2
vdacn8 dacn8src 0 pwl(0 {vdd} 60n {vdd} 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn8 dacn8src dacn8in 50
xdacn8 dacn8in 0 0 vddd vddd dacn8 sky130_fd_sc_hd__buf_2
vdac9 dac9src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 90n 0 90.1n {vdd})
rdac9 dac9src dac9in 50
xdac9 dac9in 0 0 vddd vddd dac9 sky130_fd_sc_hd__buf_2
vdacn9 dacn9src 0 pwl(0 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0)
rdacn9 dacn9src dacn9in 50
xdacn9 dacn9in 0 0 vddd vddd dacn9 sky130_fd_sc_hd__buf_2

* CDAC
xcdac topp topn dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9 vrefpad 0 boule_cdac

* COMPARATOR
* Held in reset, so it loads the top plates with its input capacitance only.
vrequest requestsrc 0 0
rrequest requestsrc clkreq 50
xcomp topp topn clkreq ready decision vdda 0 vddd 0 vrep boule_comparator

.tran 0.1n 120n
.save v(topp) v(topn) i(vmeterp) i(vmetern) v(vrefpad)

* FIGURES
.meas tran charge_p integ i(vmeterp) from=2n to=45n
.meas tran charge_n integ i(vmetern) from=2n to=45n
.meas tran code0_p find v(topp) at=88n
.meas tran code0_n find v(topn) at=88n
.meas tran code1023_p find v(topp) at=118n
.meas tran code1023_n find v(topn) at=118n
.meas tran full_scale_v param='code0_p-code0_n-code1023_p+code1023_n'
.meas tran csample_ff param='min(charge_p,charge_n)/0.05*1e15'

* One thread a run, as in every other deck. Batch mode runs the analysis after this block,
* once; a run command here would run it twice.
.control
set num_threads=1
.endc
.end
