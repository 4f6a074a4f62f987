ilmrect clampstep: VREC after the field steps from -6 to 0 dBm with REFOK high

.include ../spice/ilmrect.spice
.include rfsource.spice

* field: about -6 dBm delivered, stepping at tstep to at least 0 dBm over ten cycles
* The clamped rectifier takes less power, so the step goes to 2.6 V open-circuit.
* The source runs from 1 us before zero, a whole number of cycles, so it is at
* full amplitude from the start and in phase with the step source.
.param f0=915e6 amp0=0.74 amp1=2.6 tstep=40n
.param tstop={tstep + 150n + 4e3*cstore}
.param onset=-1u feed=0
xsource srcp srcn 0 rfsource amplitude={amp0} onset={onset}
bstepp stepp srcp v=(amp1-amp0)/2*min(1, max(0, (time-tstep)*f0/10))*sin(2*3.14159265*f0*time)
bstepn stepn srcn v=-(amp1-amp0)/2*min(1, max(0, (time-tstep)*f0/10))*sin(2*3.14159265*f0*time)
vip stepp rfp 0
vin stepn rfn 0

* macro, PD held low
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rpd pd 0 10k

* load that holds VREC near 1.5 V at -6 dBm, storage and sensor load
rload vrec 0 12k
ifeed 0 vrec dc {feed}
cstore vrec 0 {cstore}
rsensor vout 0 500k
csensor vout 0 1p

* start from the settled state near 1.5 V: reference running, REFOK high, shunt gate at rest
* The reference and limiter values are typical ones here and are replaced by
* the end of a settling run at the corner, because at ff_hot a start from
* typical values drives VREF to 0.95 V and REFOK low.
.param vrec0=1.5 vref0=0.601 vn0=0.391 vp0=0.860 gate0=0.354 tap0=0.514 floor0=0.289
.ic v(vrec)={vrec0} v(vout)={vrec0} v(xmacro.xrectifier.mid)=0.72
.ic v(xmacro.vref)={vref0} v(xmacro.refok)=1.5 v(xmacro.xreference.vn)={vn0} v(xmacro.xreference.vp)={vp0}
.ic v(xmacro.xreference.tm)=1.5 v(xmacro.xreference.rdy)=1.5
.ic v(xmacro.xlimiter.gate)={gate0} v(xmacro.xlimiter.tap)={tap0} v(xmacro.xlimiter.floor)={floor0}

.tran 30p {tstop} 0 30p
.save v(rfp) v(rfn) i(vip) i(vin) v(vrec) v(xmacro.refok) v(xmacro.xlimiter.gate)
.save v(xmacro.vref) v(xmacro.xreference.vn) v(xmacro.xreference.vp) v(xmacro.xlimiter.tap) v(xmacro.xlimiter.floor)

.control
set num_threads=1
option numdgt=7

* settle the reference and limiter for 8 us with the field off and VREC fed
* from a current source, then start the RF run from where they came to rest
* VREC starts from its settled value too. With the 1.5 V of the first start
* and the reference held at its 1.45 V state, VREF climbed by 70 mV in the
* first 300 ns with no step at all, and the loop aimed 0.2 V high.
alterparam onset = 1
alterparam tstep = 1
alterparam feed = 125u
reset
tran 10n 8u 0 10n
let last = length(time) - 1
let vref_end = v(xmacro.vref)[last]
let vn_end = v(xmacro.xreference.vn)[last]
let vp_end = v(xmacro.xreference.vp)[last]
let gate_end = v(xmacro.xlimiter.gate)[last]
let tap_end = v(xmacro.xlimiter.tap)[last]
let floor_end = v(xmacro.xlimiter.floor)[last]
let refok_end = v(xmacro.refok)[last]/v(vrec)[last]
let vrec_end = v(vrec)[last]
echo "clampstep: settled at VREC $&vrec_end V, VREF $&vref_end V, REFOK share $&refok_end"
set vref_next = $&vref_end
set vn_next = $&vn_end
set vp_next = $&vp_end
set gate_next = $&gate_end
set tap_next = $&tap_end
set floor_next = $&floor_end
set vrec_next = $&vrec_end
alterparam onset = -1u
alterparam tstep = 40n
alterparam feed = 0
alterparam vref0 = $vref_next
alterparam vn0 = $vn_next
alterparam vp0 = $vp_next
alterparam gate0 = $gate_next
alterparam tap0 = $tap_next
alterparam floor0 = $floor_next
alterparam vrec0 = $vrec_next
reset

* The step is capped at 30 ps (36 points a cycle), as in the pce bench.
run
let last = length(time) - 1
let tend = time[last]
let period = 1/915e6

* REFOK must stay high and VREC must have been steady before the step
let before = time lt 40e-9
let after = time ge 40e-9
let vrec_before = vecmax(v(vrec)*before)
let index = 0
while time[index] lt 40e-9
  let index = index + 1
end
let vrec_step = v(vrec)[index]
let refok_low = vecmin(v(xmacro.refok)/v(vrec) + 2*before)
echo "clampstep: VREC $&vrec_step V at the step, at most $&vrec_before V before it, REFOK share at least $&refok_low after it"

* delivered power over the last 20 cycles, by trapezoids
let pin_energy = integ(v(rfp)*i(vip) + v(rfn)*i(vin))
let index = last
while time[index] gt tend - 20*period
  let index = index - 1
end
let pin_w = (pin_energy[last] - pin_energy[index])/(tend - time[index])
let gate_max = vecmax(v(xmacro.xlimiter.gate))
echo "clampstep: delivered $&pin_w W after the step, shunt gate at most $&gate_max V"

if (refok_low gt 0.9) and (vrec_before lt 1.65) and (pin_w ge 1e-3)
  let vrec_max_v = vecmax(v(vrec)*after)
  let pin_dbm = 10*log10(pin_w/1e-3)
  print vrec_max_v pin_dbm
else
  echo "clampstep: not the case to judge (REFOK low, VREC high before the step, or under 0 dBm delivered), no figure"
end
.endc
.end
