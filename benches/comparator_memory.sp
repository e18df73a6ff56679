boule_comparator memory: trip point after a large decision of each sign
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/boule_comparator.spice
.include $ROOT/design/boule_sample_switch.spice
.include $ROOT/design/boule_cdac.spice

.param vd=0 sign=1 tstep=1u

* SUPPLIES
* VREF comes straight from its source. Through the bond wire and decap the MSB step was still
* settling by 70 uV in the last 300 ps before the second decision at ff_hot, in the direction
* of the step, which reads as a memory of either sign.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}

* INPUTS
* The top plates track the source through the sample switches, which open after 0.2 ns.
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

* MSB PULSE
* Both top plates hold the same small input in both cases. Before the first decision the P
* fingers of the MSB (dac9, sign 1) or the N ones (dacn9, sign -1) rise to VREF, so the first
* decision sees about half of full scale of that sign, and after it they fall back, so the
* second decision sees the held input again. Every other finger is held at ground.
vmsb msbsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd*(1-sign)/2} {tstep} {vdd*(1-sign)/2} {tstep+1e-10} {vdd})
rmsb msbsrc msbin 50
xmsb msbin 0 0 vddd vddd dac9 sky130_fd_sc_hd__buf_4
vmsbn msbnsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd*(1+sign)/2} {tstep} {vdd*(1+sign)/2} {tstep+1e-10} {vdd})
rmsbn msbnsrc msbnin 50
xmsbn msbnin 0 0 vddd vddd dacn9 sky130_fd_sc_hd__buf_4
xcdac inp inn vref vref vref vref vref vref vref vref vref dac9
+ vref vref vref vref vref vref vref vref vref dacn9 vref 0 boule_cdac

* CLOCK REQUEST
vrequest requestsrc 0 pwl(0 0 0.3n 0 0.4n {vdd})
rrequest requestsrc requestin 50
xrequest requestin 0 0 vddd vddd clkreq sky130_fd_sc_hd__buf_1

* COMPARATOR
* vrep on the ideal VREF, without the decap block's filter, as in the comparator deck
xcomp inp inn clkreq ready decision vdda 0 vddd 0 vref boule_comparator
xreadyload ready 0 0 vddd vddd readyin sky130_fd_sc_hd__buf_1
xdecisionload decision 0 0 vddd vddd decisionin sky130_fd_sc_hd__buf_1

.save v(vdda) v(inp) v(inn) v(ready) v(decision) v(xcomp.clk) v(xcomp.outp) v(xcomp.outn)

.nodeset v(xcomp.held)=0 v(xcomp.heldb)={vdd}
.control
set num_threads=1
* Vectors set after an analysis belong to its plot and vanish with the next one, so every
* vector that outlives a run is made here. ngspice's analysis time restarts at each reset, so
* each run prints its own.
let window = 2m
let steps = 12
let half = 0
let result = vector(2)
let drift = vector(2)
let case = 0
let side = 0
let mid = 0
let when = 0
let low = 0
let high = 0
let below = 0
let above = 0
let nabove = 0
let nbelow = 0
let span = 0
let step = 0
let up = 0

while case < 2
  let side = 1 - 2*case
  alterparam sign = $&side

  * TIMING
  * A run without the fall gives the first clock's fall, when the comparator is back in reset.
  alterparam vd = 0
  alterparam tstep = 1u
  reset
  tran 5p 24n 0 25p
  let half = v(vdda)[0]/2
  let tf1 = -1
  meas tran tf1 when v(xcomp.clk)=$&half fall=1
  rusage time
  if tf1 < 0
    echo "error: no first decision"
    quit 1
  end
  let when = tf1 + 50p
  alterparam tstep = $&when
  let low = -window
  let high = window
  let nabove = 0
  let nbelow = 0
  let span = 2*window

  * BISECTION
  * Each decision is read from the SR latch after the second ready; without one (metastable),
  * the sign of the StrongARM outputs at the end decides.
  let step = 0
  while step < steps
    let mid = (low + high)/2
    alterparam vd = $&mid
    reset
    tran 5p 24n 0 25p
    let tc2 = -1
    let tr2 = -1
    meas tran tc2 when v(xcomp.clk)=$&half rise=2
    meas tran tr2 when v(ready)=$&half rise=2
    rusage time
    if tc2 < 0
      echo "error: no second clock edge"
      quit 1
    end
    let tb = tc2 - 20p
    let ta = tc2 - 320p
    meas tran p2 find v(inp) at=$&tb
    meas tran n2 find v(inn) at=$&tb
    meas tran pa find v(inp) at=$&ta
    meas tran na find v(inn) at=$&ta
    let up = 0
    let dec2 = -1
    let endp = -1
    let endn = -1
    if tr2 > 0
      let tread = tr2 + 50p
      meas tran dec2 find v(decision) at=$&tread
      if dec2 > half
        let up = 1
      end
    else
      meas tran endp find v(xcomp.outp) at=23.99n
      meas tran endn find v(xcomp.outn) at=23.99n
      if endn < endp
        let up = 1
      end
    end
    if up > 0
      let high = mid
      let above = p2 - n2
      let nabove = nabove + 1
    else
      let low = mid
      let below = p2 - n2
      let nbelow = nbelow + 1
    end
    let span = span/2
    let step = step + 1
  end
  if nabove < 1 or nbelow < 1
    echo "error: the trip point lies outside the window"
    quit 1
  end
  let result[case] = (below + above)/2
  let drift[case] = abs((p2 - n2) - (pa - na))
  let case = case + 1
end

let trip_after_high_uv = result[0]*1e6
let trip_after_low_uv = result[1]*1e6
let memory_uv = trip_after_high_uv - trip_after_low_uv
let settling_uv = vecmax(drift)*1e6
let resolution_uv = span*1e6
print trip_after_high_uv
print trip_after_low_uv
print memory_uv
print settling_uv
print resolution_uv
.endc
.end
