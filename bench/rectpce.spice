rectifier pce: -6 dBm delivered, 15 kohm parallel 10 pF, rectifier alone
.include rfsource.spice

* RF drive
* Trial 1 amplitude: 0.75 to 0.77 V open-circuit delivers 251 uW at every
* corner, because the rectifier looks like 3.4 kohm parallel 110 fF there.
.param amp=0.76 vrec0=1.70 vmid0=0.80

* Carry the target power and the settling-trial length on nodes, because the
* pce measurement reads both from the waveform file. This bench aims at
* -6 dBm only and runs no settling trial.
vtarget target 0 -6
vsettle settle 0 0
xsource srcp srcn 0 rfsource amplitude={amp} onset=-10.92896n
vip srcp rfp 0
vin srcn rfn 0

* rectifier alone
xdut rfp rfn vrec 0 rectifier

* loads
vload vrec nload 0
rload nload 0 15k
vstore vrec nstore 0
cstore nstore 0 10p

* Start near the steady state with the carrier already at full amplitude (the
* ten-cycle ramp ends at t = 0), because a ramp from t = 0 pulls VREC down by
* 100 mV and the rectifier's high output resistance makes it recover slowly.
.ic v(vrec)={vrec0} v(xdut.mid)={vmid0}
.save v(rfp) v(rfn) i(vip) i(vin) v(vrec) i(vload) i(vstore) v(xdut.mid) v(target) v(settle)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let period = 1/915e6

* Cap the step at 30 ps (36 points a cycle). A 10 ps run gives the same PCE
* to 0.01 point.

* trial 1 at the estimated amplitude, 100 cycles
set amplitude = 0.76
tran 30p 109.29n 0 30p
let ptarget = 10^(v(target)[0]/10)*1e-3
let tend = 100*period
let tstart = tend - 20*period
let pinst = v(rfp)*i(vip) + v(rfn)*i(vin)
meas tran trial_pin avg pinst from=$&tstart to=$&tend
meas tran trial_vrec avg v(vrec) from=$&tstart to=$&tend
meas tran trial_iload avg i(vload) from=$&tstart to=$&tend
meas tran trial_istore avg i(vstore) from=$&tstart to=$&tend
meas tran trial_vmid avg v(xdut.mid) from=$&tstart to=$&tend
let trial1_amp_v = $amplitude
let trial1_pin_w = trial_pin
print trial1_amp_v trial1_pin_w trial_vrec trial_vmid

* secant on amplitude squared, and start VREC and MID where they will settle
* VREC is still charging at the end of trial 1, so its final value is taken
* as the whole output current into the load alone. This holds because the
* rectifier's own output resistance (50 to 130 kohm) is far above the load.
let ratio = sqrt(ptarget/trial_pin)
let next = $amplitude*ratio
let vrecfinal = 15e3*(trial_iload + trial_istore)*ratio
let vmidstart = trial_vmid*vrecfinal/trial_vrec
set amplitude = $&next
set vrecnext = $&vrecfinal
set vmidnext = $&vmidstart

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
meas tran trial_iload avg i(vload) from=$&tstart to=$&tend
meas tran trial_istore avg i(vstore) from=$&tstart to=$&tend
let trial2_amp_v = $amplitude
let trial2_pin_w = trial_pin
let trial2_settle_pct = 100*trial_istore/trial_iload
print trial2_amp_v trial2_pin_w trial2_settle_pct
wrdata pce.dat v(rfp) v(rfn) i(vip) i(vin) v(vrec) i(vload) i(vstore) v(target) v(settle)
.endc
.end
