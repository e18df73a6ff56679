boule_comparator sign-off: offset search, noise estimate, residue and loop timing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/boule_comparator.spice
.include $ROOT/design/boule_sample_switch.spice
.include $ROOT/design/boule_cdac.spice

.param vd=0

* COMPARATOR
* Every kit transistor draws its mismatch in instance order, so the comparator comes first,
* the switches next, and the top-plate load last. A mismatch sample with the lumped load
* then keeps the comparator's draws of the whole array.
* The loop clock stage's supply port (vrep) takes the packaged VREF here, without the decap
* block's 2 kohm filter: vrep starts each conversion at VREF, and its sag within a conversion
* only slows the stage, so the loop timing printed here is the stage's shortest.
xcomp inp inn clkreq ready decision vdda 0 vddd 0 vref boule_comparator

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsrc vrefpad 0 {vref}
rrefpad vrefpad vref1 5
lrefpad vref1 vref 2n
crefpad vref 0 1p

* INPUTS
* The top plates track through the sample switches, which open after 0.2 ns,
* then float on the CDAC's capacitance.
vinp sp 0 {0.75+vd/2}
vinn sn 0 {0.75-vd/2}
rsp sp sp1 500
rsn sn sn1 500
csp sp1 0 0.5p
csn sn1 0 0.5p
vsample samplesrc 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
rsample samplesrc sample 50
xswitchp sp1 inp sample vdda 0 boule_sample_switch
xswitchn sn1 inn sample vdda 0 boule_sample_switch

* CLOCK REQUEST
vrequest requestsrc 0 pwl(0 0 0.3n 0 0.4n {vdd})
rrequest requestsrc requestin 50
xrequest requestin 0 0 vddd vddd clkreq sky130_fd_sc_hd__buf_1

* CONTROL INPUT CELLS
xreadyload ready 0 0 vddd vddd readyin sky130_fd_sc_hd__buf_1
xdecisionload decision 0 0 vddd vddd decisionin sky130_fd_sc_hd__buf_1

* NOISE COPY
* ngspice has no periodic noise analysis. A second instance of the comparator's
* own input pair and tail is biased at the evaluation operating point (clock high, drains at mid-swing) and a
* noiseless CCVS reads their drain current difference. The input-referred
* density is integrated from 1 kHz to 1/(2 Tint), where Tint is the time from
* the clock edge until the first output has fallen by 0.4 V at a 1 LSB input.
vnoisein gatep 0 dc 0.75 ac 1
vnoiseref gaten 0 0.75
vnoisetail noisetail 0 {vdd}
vnoisedp drainp 0 {vdd/2}
vnoisedn drainn 0 {vdd/2}
vsensep drainp sensep 0
vsensen drainn sensen 0
xnoisepair sensep sensen gatep gaten noisetail noisesource 0 boule_comparator_pair
hnoise noiseout 0 poly(2) vsensep vsensen 0 1k -1k
rnoise noiseout 0 1g

* TOP-PLATE LOAD
* The held array, every driver input at VREF, so every finger is held at ground. A mismatch
* sample takes the sum of the extracted capacitors on each top plate instead.
xcdac inp inn vref vref vref vref vref vref vref vref vref vref
+ vref vref vref vref vref vref vref vref vref vref vref 0 boule_cdac

.save v(noiseout) v(vdda) v(inp) v(inn) v(ready) v(decision) v(xcomp.clk) v(xcomp.outp) v(xcomp.outn)

* The SR latch that holds the decision and the loop clock stage's register are bistable at DC.
* Without a starting state the operating point of a mismatch sample near its trip point failed
* gmin and source stepping and took 7 to 13 minutes of pseudo-transient. With the latch alone
* set, the operating point of this instance order took about 1,700 Newton iterations of gmin
* stepping and came out with the latch at its metastable point, so every node of the
* comparator starts at its level in reset.
.nodeset v(xcomp.held)=0 v(xcomp.heldb)={vdd}
+ v(xcomp.outp)={vdd} v(xcomp.outn)={vdd} v(xcomp.dip)={vdd} v(xcomp.din)={vdd} v(xcomp.tail)={vdd}
+ v(xcomp.one)=0 v(xcomp.zero)=0 v(xcomp.s1)={vdd} v(xcomp.s2)={vdd} v(xcomp.n1)={vdd} v(xcomp.neither)={vdd}
+ v(xcomp.a1)={vdd} v(xcomp.a2)=0 v(xcomp.differ)=0 v(xcomp.differb)={vdd} v(xcomp.readyint)=0
+ v(xcomp.readymid)=0 v(xcomp.arm)=0 v(xcomp.step)=0 v(xcomp.stepmid)=0 v(xcomp.steplate)=0
+ v(xcomp.treeroot)=0 v(xcomp.treeleaf)=0 v(xcomp.started)=0 v(xcomp.pick)={vdd} v(xcomp.drive)={vdd}
+ v(xcomp.finger)=0 v(xcomp.low)={vdd} v(xcomp.slow)=0 v(xcomp.late)={vdd} v(xcomp.settled)=0
+ v(xcomp.clkb)={vdd} v(xcomp.clk)=0
.control
set num_threads=1
* benches/comparator.py writes the LSB of a code step of the load here
let lsb = 0
let low = -40m
let high = 40m
let mid = 0
let step = 0
let up = 0
let trip = 0
let offset_mv = 0
let half = 0
let drop = 0
let fint = 0

* OFFSET SEARCH
* Bisection over +-40 mV in 13 steps, below 10 uV. The SR latch gives the
* decision once ready has risen; without a ready by the end (metastable), the
* sign of the StrongARM outputs decides. Every transient steps at most 25 ps,
* which moved the offset of a mismatch sample by 10 uV and the clock delay by
* 8 ps against 5 ps steps, at half the run time.
while step < 13
  let mid = (low + high)/2
  alterparam vd = $&mid
  reset
  tran 5p 9n 0 25p
  rusage time
  let half = v(vdda)[0]/2
  meas tran readymax max v(ready)
  meas tran dend find v(decision) at=8.99n
  meas tran endp find v(xcomp.outp) at=8.99n
  meas tran endn find v(xcomp.outn) at=8.99n
  let up = 0
  if readymax > half
    if dend > half
      let up = 1
    end
  else
    if endn < endp
      let up = 1
    end
  end
  if up > 0
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let trip = (low + high)/2
if abs(trip) > 39.5m
  echo "error: offset outside the search range"
  quit 1
end
let offset_mv = trip*1e3
print offset_mv

* LOOP AT 1 LSB
* Input 1 LSB above the trip point, clock request held high for three cycles, which take
* 26.5 ns at ss_cold.
* The inp side output (outn) falls, and its 0.4 V drop ends the integration.
if lsb <= 0
  echo "error: no LSB"
  quit 1
end
let mid = trip + lsb
alterparam vd = $&mid
reset
tran 5p 32n 0 25p
rusage time
let half = v(vdda)[0]/2
let drop = v(vdda)[0] - 0.4
let tc1 = -1
let tc2 = -1
let tc3 = -1
let tr1 = -1
let tf1 = -1
let tf2 = -1
let tn = -1
let p1 = -1
let n1 = -1
let p2 = -1
let n2 = -1
let dec1 = -1
meas tran tc1 when v(xcomp.clk)=$&half rise=1
meas tran tc2 when v(xcomp.clk)=$&half rise=2
meas tran tc3 when v(xcomp.clk)=$&half rise=3
meas tran tr1 when v(ready)=$&half rise=1
meas tran tf1 when v(ready)=$&half fall=1
meas tran tf2 when v(ready)=$&half fall=2
meas tran tn when v(xcomp.outn)=$&drop fall=1
if tc1 < 0 or tc2 < 0 or tc3 < 0 or tr1 < 0 or tf1 < 0 or tf2 < 0 or tn < 0
  echo "error: loop run incomplete"
  quit 1
end
let ta = tc1 - 20p
let tb = tc2 - 20p
meas tran p1 find v(inp) at=$&ta
meas tran n1 find v(inn) at=$&ta
meas tran p2 find v(inp) at=$&tb
meas tran n2 find v(inn) at=$&tb
if p1 < 0 or n1 < 0 or p2 < 0 or n2 < 0
  echo "error: top plates not measured"
  quit 1
end
meas tran dec1 find v(decision) at=$&tc2
if dec1 < half
  echo "error: wrong decision at 1 LSB"
  quit 1
end
let resolve_ns = (tr1 - tc1)*1e9
let clock_delay_ns = (tc2 - tf1)*1e9
if tc3 - tf2 < tc2 - tf1
  let clock_delay_ns = (tc3 - tf2)*1e9
end
let kickback_lsb = abs((p2 - n2) - (p1 - n1))/lsb
let tint = tn - tc1
let fint = 1/(2*tint)
print resolve_ns
print clock_delay_ns
print kickback_lsb

* INTEGRATION TIME
* Only where the loop run is left out: the first decision 1 LSB above the trip point.
if lsb <= 0
  echo "error: no LSB"
  quit 1
end
let mid = trip + lsb
alterparam vd = $&mid
reset
tran 5p 9n 0 25p
let half = v(vdda)[0]/2
let drop = v(vdda)[0] - 0.4
let tc1 = -1
let tn = -1
meas tran tc1 when v(xcomp.clk)=$&half rise=1
meas tran tn when v(xcomp.outn)=$&drop fall=1
if tc1 < 0 or tn < tc1
  echo "error: integration run incomplete"
  quit 1
end
let tint = tn - tc1
let fint = 1/(2*tint)

* RESIDUE
* 0.05 LSB above the upper end of the trip bracket, so the sign is known. Ready
* must rise once, after the decision is held, and stay low from its fall to
* the next clock edge, which comes 15.9 ns into the run at ss_cold.
let mid = high + 0.05*lsb
alterparam vd = $&mid
reset
tran 5p 20n 0 25p
let half = v(vdda)[0]/2
let tc1 = -1
let tc2 = -1
let tr1 = -1
let tf1 = -1
let dec1 = -1
let dec2 = -1
let quiet = 9
meas tran tc1 when v(xcomp.clk)=$&half rise=1
meas tran tc2 when v(xcomp.clk)=$&half rise=2
meas tran tr1 when v(ready)=$&half rise=1
meas tran tf1 when v(ready)=$&half fall=1
if tc1 < 0 or tc2 < 0 or tr1 < 0 or tf1 < 0
  echo "error: residue run incomplete"
  quit 1
end
let ta = tf1 + 50p
let tb = tc2 - 20p
meas tran dec1 find v(decision) at=$&tr1
meas tran dec2 find v(decision) at=$&tb
meas tran quiet max v(ready) from=$&ta to=$&tb
let residue_ok = 0
if tr1 > tc1 and tf1 < tc2 and ta < tb and dec1 > half and dec2 > half and quiet < half
  let residue_ok = 1
end
let residue_delay_ns = (tr1 - tc1)*1e9
print residue_ok
print residue_delay_ns

* NOISE
save all
noise v(noiseout) vnoisein dec 20 1k $&fint
let noise_uv = -1
let noise_uv = inoise_total*1e6
if noise_uv <= 0
  echo "error: noise not measured"
  quit 1
end
print noise_uv

* ANALYSIS TIME
* ngspice's count restarts at each reset, so each search run and the loop run printed their
* own, and this one covers the residue or integration run and the noise estimate.
rusage time
.endc
.end
