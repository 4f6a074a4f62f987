ilmrect pce: pdbm delivered (default -6 dBm), 15 kohm parallel 10 pF
.include ../spice/ilmrect.spice
.include rfsource.spice

* delivered power in dBm
.param pdbm=-6

* length of a settling trial in s, 0 for none
.param settle=0

* trial 1 start
* 0.75 to 0.77 V open-circuit delivers 251 uW (-6 dBm) at every corner,
* because the rectifier looks like 3.4 kohm parallel 110 fF there. Other
* powers scale 0.76 V by the square root of power. VREC starts where 76.7 %
* of the power would hold it on 15 kohm (1.70 V at -6 dBm), at most 1.75 V
* to stay under the limiter, and MID keeps its ratio of 0.80 V to 1.70 V.
.param amp={0.76*pow(10, (pdbm + 6)/20)}
.param vrec0={min(sqrt(0.767e-3*pow(10, pdbm/10)*15e3), 1.75)}
.param vmid0={vrec0*0.80/1.70}

* RF drive
xsource srcp srcn 0 rfsource amplitude={amp} onset=-10.92896n
vip srcp rfp 0
vin srcn rfn 0

* Carry the target and the amplitude on nodes, because .control can't read
* a .param and the waveform file must name the target it was run at.
vtarget target 0 {pdbm}
vamplitude amplitude 0 {amp}
vsettle settle 0 {settle*1e6}

* macro, PD held low
xdut rfp rfn vrec vout pgood pd 0 ilmrect
rpd pd 0 10k

* loads
vload vrec nload 0
rload nload 0 15k
vstore vrec nstore 0
cstore nstore 0 10p
rsensor vout 0 500k
csensor vout 0 1p

* Start near the steady state with the carrier already at full amplitude (the
* ten-cycle ramp ends at t = 0), because a ramp from t = 0 pulls VREC down by
* 100 mV and the rectifier's high output resistance makes it recover slowly.
.ic v(vrec)={vrec0} v(xdut.xrectifier.mid)={vmid0}
.save v(rfp) v(rfn) i(vip) i(vin) v(vrec) i(vload) i(vstore) v(xdut.xrectifier.mid) v(target) v(amplitude) v(settle)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let period = 1/915e6

* Cap the step at 30 ps (36 points a cycle). A 10 ps run gives the same PCE
* to 0.01 point.

* trial 1 at the estimated amplitude, 100 cycles
tran 30p 109.29n 0 30p
let tend = 100*period
let tstart = tend - 20*period
let pinst = v(rfp)*i(vip) + v(rfn)*i(vin)
meas tran trial_pin avg pinst from=$&tstart to=$&tend
meas tran trial_vrec avg v(vrec) from=$&tstart to=$&tend
meas tran trial_iload avg i(vload) from=$&tstart to=$&tend
meas tran trial_istore avg i(vstore) from=$&tstart to=$&tend
meas tran trial_vmid avg v(xdut.xrectifier.mid) from=$&tstart to=$&tend
let ptarget = 10^(v(target)[0]/10)*1e-3
let trial1_amp_v = v(amplitude)[0]
let trial1_pin_w = trial_pin
print trial1_amp_v trial1_pin_w trial_vrec trial_vmid

* secant on amplitude squared, and start VREC and MID where they will settle
* VREC is still charging at the end of trial 1, so its final value is taken
* as the whole output current into the load alone. This holds because the
* rectifier's own output resistance (50 to 130 kohm) is far above the load.
* Keep the start under the limiter's level, because a clamped first trial
* makes this estimate several hundred mV high.
let ratio = sqrt(ptarget/trial_pin)
let next = trial1_amp_v*ratio
let vrecfinal = 15e3*(trial_iload + trial_istore)*ratio
let settle_s = 1e-6*v(settle)[0]
set settlestop = $&settle_s
if vrecfinal > 1.75
  let vrecfinal = 1.75
end
let vmidstart = trial_vmid*vrecfinal/trial_vrec
set amplitude = $&next
set vrecnext = $&vrecfinal
set vmidnext = $&vmidstart
set amplitude1 = $&trial1_amp_v
set power1 = $&trial1_pin_w

* trial 2, 350 cycles
* VREC can rest up to 40 mV below its final value for several hundred cycles
* (ss_cold, rectifier alone), inside the 1 % settling test, so PCE may read up
* to 3 points low here.
alterparam amp = $amplitude
alterparam vrec0 = $vrecnext
alterparam vmid0 = $vmidnext
reset
tran 30p 382.514n 0 30p
let tend = 350*period
let tstart = tend - 20*period
let pinst = v(rfp)*i(vip) + v(rfn)*i(vin)
meas tran trial_pin avg pinst from=$&tstart to=$&tend
meas tran trial_vrec avg v(vrec) from=$&tstart to=$&tend
meas tran trial_iload avg i(vload) from=$&tstart to=$&tend
meas tran trial_istore avg i(vstore) from=$&tstart to=$&tend
meas tran trial_vmid avg v(xdut.xrectifier.mid) from=$&tstart to=$&tend
let ptarget = 10^(v(target)[0]/10)*1e-3
let trial2_amp_v = v(amplitude)[0]
let trial2_pin_w = trial_pin
let trial2_settle_pct = 100*trial_istore/trial_iload
print trial2_amp_v trial2_pin_w trial2_settle_pct

* trial 3, 350 cycles, only when trial 2 missed the target by over 0.1 dB
* Step the amplitude along the power law through trials 1 and 2. From
* -6 dBm up the power can grow as amplitude to about 1.3 (ff_high_passives
* at -6 dBm, tt at -3 and 0 dBm), so a step that assumes amplitude squared
* falls short. An exponent outside 0.5 to 4 falls back to 2. VREC and MID
* start from trial 2's currents, which have nearly settled.
* With settle set, trial 3 always runs and lasts settle, for the points
* where the limiter clamps. Its loop needs several microseconds to pull VREC
* down to its own level, and the storage test over 20 cycles can't see a
* drift that slow. Only the last 1.2 us are kept, for the measurement's drift
* test over 1 us. The trial aims 0.05 dB above the target, because the power
* falls as VREC comes down (0.07 dB at -3 dBm and 0.11 dB at 0 dBm at tt).
let trial2_miss_db = abs(10*log10(trial_pin/ptarget))
if trial2_miss_db > 0.1 | $settlestop > 0
  let ratio = sqrt(ptarget/trial_pin)
  let paim = ptarget
  if $settlestop > 0
    let paim = ptarget*10^(0.005)
  end
  let exponent = 2
  let stride = log10(trial2_amp_v/$amplitude1)
  if abs(stride) > 1e-3
    let exponent = log10(trial_pin/$power1)/stride
  end
  if exponent < 0.5
    let exponent = 2
  end
  if exponent > 4
    let exponent = 2
  end
  let next = trial2_amp_v*(paim/trial_pin)^(1/exponent)
  let trial3_exponent = exponent
  print trial3_exponent
  let vrecfinal = 15e3*(trial_iload + trial_istore)*ratio
  if vrecfinal > 1.75
    let vrecfinal = 1.75
  end
  let vmidstart = trial_vmid*vrecfinal/trial_vrec
  set amplitude = $&next
  set vrecnext = $&vrecfinal
  set vmidnext = $&vmidstart
  alterparam amp = $amplitude
  alterparam vrec0 = $vrecnext
  alterparam vmid0 = $vmidnext
  reset
  if $settlestop > 0
    let settle_keep = $settlestop - 1.2e-6
    if settle_keep < 0
      let settle_keep = 0
    end
    tran 30p $settlestop $&settle_keep 30p
    let tend = $settlestop
  else
    tran 30p 382.514n 0 30p
    let tend = 350*period
  end
  let tstart = tend - 20*period
  let pinst = v(rfp)*i(vip) + v(rfn)*i(vin)
  meas tran trial_pin avg pinst from=$&tstart to=$&tend
  meas tran trial_iload avg i(vload) from=$&tstart to=$&tend
  meas tran trial_istore avg i(vstore) from=$&tstart to=$&tend
  let trial3_amp_v = v(amplitude)[0]
  let trial3_pin_w = trial_pin
  let trial3_settle_pct = 100*trial_istore/trial_iload
  print trial3_amp_v trial3_pin_w trial3_settle_pct
end

* A settling trial can end on a step of a few 10 fs, which 8 digits print as
* a repeated time at 17 us.
if $settlestop > 0
  option numdgt=12
end
wrdata pce.dat v(rfp) v(rfn) i(vip) i(vin) v(vrec) i(vload) i(vstore) v(target) v(settle)
.endc
.end
