ilmrect clampload: VREC after the field rises from -6 to 0 dBm over {trise} with the PCE load on VREC and the switch open

.include ../spice/ilmrect.spice
.include rfsource.spice

* field
* 0.76 V open-circuit is the first estimate of -6 dBm delivered into the
* macro with the PCE load, as in the pce bench, and a trial corrects it. 2.4 V
* delivers 0.1 to 0.5 dBm into the rectifier at the three corners with VREC
* held at 1.77 or 1.92 V, so at least 0 dBm wherever the limiter holds VREC
* in that range. The source runs from 1 us before zero, a whole number of
* cycles, so it is at full amplitude from the start and in phase with the rise.
.param f0=915e6 amp0=0.76 amp1=2.4 tstep=250n trise=10.929n
.param onset=-1u feed=0
xsource srcp srcn 0 rfsource amplitude={amp0} onset={onset}
briseq risep srcp v=(amp1-amp0)/2*min(1, max(0, (time-tstep)/trise))*sin(2*3.14159265*f0*time)
brisen risen srcn v=-(amp1-amp0)/2*min(1, max(0, (time-tstep)/trise))*sin(2*3.14159265*f0*time)
vip risep rfp 0
vin risen rfn 0
vtrise trise 0 {trise}

* macro, PD tied to VREC so the switch stays open, VOUT open
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rpd pd vrec 10k

* PCE load
rload vrec 0 15k
cstore vrec 0 10p
ifeed 0 vrec dc {feed}

* settled state
* The reference and limiter values are typical ones and are replaced by the
* end of a settling run at the corner, as in the clampstep bench.
.param vrec0=1.70 vref0=0.601 vn0=0.391 vp0=0.860 gate0=0.30 tap0=0.58 floor0=0.289
.ic v(vrec)={vrec0} v(xmacro.xrectifier.mid)={vrec0*0.80/1.70}
.ic v(xmacro.vref)={vref0} v(xmacro.refok)={vrec0} v(xmacro.xreference.vn)={vn0} v(xmacro.xreference.vp)={vp0}
.ic v(xmacro.xreference.tm)={vrec0} v(xmacro.xreference.rdy)={vrec0}
.ic v(xmacro.xlimiter.gate)={gate0} v(xmacro.xlimiter.tap)={tap0} v(xmacro.xlimiter.floor)={floor0}

.tran 30p 1u 0 30p
.save v(rfp) v(rfn) i(vip) i(vin) v(vrec) v(xmacro.refok) v(xmacro.xlimiter.gate) v(trise)
.save v(xmacro.vref) v(xmacro.xreference.vn) v(xmacro.xreference.vp) v(xmacro.xlimiter.tap) v(xmacro.xlimiter.floor)

.control
set num_threads=1
option numdgt=7
let period = 1/915e6

* settle the reference and limiter for 20 us with the field off and VREC fed
* near its -6 dBm level (113 uA into 15 kohm), then start the RF run there
* At ff_hot the typical start values pull REFOK low, the onset clamp holds
* VREC near 1.35 V until REFOK rises again, and the loop then lifts it at its
* slow climb, which takes most of the 20 us.
alterparam onset = 1
alterparam tstep = 1
alterparam feed = 113u
reset
tran 10n 20u 0 10n
let last = length(time) - 1
let vref_end = v(xmacro.vref)[last]
let vn_end = v(xmacro.xreference.vn)[last]
let vp_end = v(xmacro.xreference.vp)[last]
let gate_end = v(xmacro.xlimiter.gate)[last]
let tap_end = v(xmacro.xlimiter.tap)[last]
let floor_end = v(xmacro.xlimiter.floor)[last]
let vrec_end = v(vrec)[last]
let refok_end = v(xmacro.refok)[last]/v(vrec)[last]
echo "clampload: settled at VREC $&vrec_end V, VREF $&vref_end V, REFOK share $&refok_end"
set vref_next = $&vref_end
set vn_next = $&vn_end
set vp_next = $&vp_end
set gate_next = $&gate_end
set tap_next = $&tap_end
set floor_next = $&floor_end
set vrec_next = $&vrec_end
alterparam onset = -1u
alterparam tstep = 250n
alterparam feed = 0
alterparam vref0 = $vref_next
alterparam vn0 = $vn_next
alterparam vp0 = $vp_next
alterparam gate0 = $gate_next
alterparam tap0 = $tap_next
alterparam floor0 = $floor_next
alterparam vrec0 = $vrec_next

* trial of 200 ns at the estimated amplitude with no rise, then scale the
* amplitude as the square root of power to -6 dBm, because 0.76 V delivered
* -6.26 dBm at ff_hot
alterparam tstep = 1
reset
tran 30p 200n 0 30p
let trial_from = 200n - 20*period
let pinst = v(rfp)*i(vip) + v(rfn)*i(vin)
meas tran trial_pin avg pinst from=$&trial_from to=200n
let amp_next = 0.76*sqrt(10^(-0.6)*1e-3/trial_pin)
echo "clampload: 0.76 V open-circuit delivered $&trial_pin W, next amplitude $&amp_next V"
set amp_next = $&amp_next
alterparam amp0 = $amp_next
alterparam tstep = 250n
reset

* run to 0.5 us past the end of the rise, then on in steps of 0.25 us until
* the 20-cycle mean of VREC moves by less than 1 mV/us over the last 0.5 us,
* for at most 1 us past the rise
* The figure is the peak, so a mean that is still falling at the end is
* accepted, because the loop approaches its level without overshoot. A mean
* still rising gives no figure. Both peaks come within 0.1 us of the end of
* the rise, and the loop then needs over 10 us to bring VREC back to its
* level, which a CI run can't afford. The step is capped at 30 ps (36 points a
* cycle), as in the pce bench, because a 100 ps cap read the ten-cycle peak
* 5 mV low at tt.
let rise_end = 250n + v(trise)[0]
let first_stop = rise_end + 0.5u
stop when time > $&first_stop
tran 30p 20u 0 30p
let chunk = 0
while chunk < 3
  let tnow = time[length(time) - 1]
  let end_from = tnow - 20*period
  let early_to = tnow - 0.5u
  let early_from = early_to - 20*period
  meas tran mean_end avg v(vrec) from=$&end_from to=$&tnow
  meas tran mean_early avg v(vrec) from=$&early_from to=$&early_to
  let slope = (mean_end - mean_early)/0.5u
  echo "clampload: at $&tnow s the 20-cycle mean is $&mean_end V, moving $&slope V/s"
  if abs(slope) < 1e3
    break
  end
  if chunk = 2
    break
  end
  let tnext = tnow + 0.25u
  delete all
  stop when time > $&tnext
  resume
  let chunk = chunk + 1
end

* delivered power before the rise and over the last 20 cycles, by trapezoids
let last = length(time) - 1
let tend = time[last]
let pin_energy = integ(v(rfp)*i(vip) + v(rfn)*i(vin))
let index = 0
while time[index] lt 250n - 20*period
  let index = index + 1
end
let index_rise = index
while time[index_rise] lt 250n
  let index_rise = index_rise + 1
end
let pin0_w = (pin_energy[index_rise] - pin_energy[index])/(time[index_rise] - time[index])
let index = last
while time[index] gt tend - 20*period
  let index = index - 1
end
let pin_w = (pin_energy[last] - pin_energy[index])/(tend - time[index])
let pin0_dbm = 10*log10(pin0_w/1e-3)
let pin_dbm = 10*log10(pin_w/1e-3)

* VREC before the rise, REFOK share over the whole run, and the peak after the rise
let after = time ge 250n
let vrec_start = v(vrec)[index_rise]
let vrec_end = v(vrec)[last]
let refok_low = vecmin(v(xmacro.refok)/v(vrec))
let gate_max = vecmax(v(xmacro.xlimiter.gate))
let vref_max = vecmax(v(xmacro.vref)*after)
echo "clampload: $&pin0_dbm dBm and VREC $&vrec_start V before the rise, $&pin_dbm dBm and VREC $&vrec_end V at $&tend s"
echo "clampload: REFOK share at least $&refok_low, shunt gate at most $&gate_max V, VREF at most $&vref_max V"

if (slope lt 1e3) and (refok_low gt 0.9) and (abs(pin0_dbm + 6) lt 0.2) and (pin_dbm ge 0)
  let vrec_max_v = vecmax(v(vrec)*after)
  print vrec_max_v pin_dbm pin0_dbm
else
  echo "clampload: not the case to judge (VREC still rising, REFOK low, or the field off its -6 and 0 dBm), no figure"
end
.endc
.end
