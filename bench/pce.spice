ilmrect pce: -6 dBm delivered, 15 kohm parallel 10 pF
.include ../spice/ilmrect.spice

* RF drive
* Trial 1 amplitude: the rectifier looks like about 3.4 kohm parallel 110 fF at
* -6 dBm, which is near 0.6 kohm in series at resonance. 251 uW into that takes
* 0.9 mA peak, or about 0.7 V differential behind 100 ohm and the inductor loss,
* and the rise of that resistance with VREC brings it to about 0.74 V.
* The series inductors (140 nH a side, 280 nH in all) resonate with the 110 fF
* differential input capacitance at 915 MHz.
.param f0=915e6 amp=0.74 lser=140n rser='2*3.14159265*f0*lser/30' tramp='10/f0'
.param vrec0=1.74 vmid0=0.80
bsp sp 0 v = 'amp/2*min(time/tramp,1)*sin(2*3.14159265*f0*time)'
bsn sn 0 v = '-amp/2*min(time/tramp,1)*sin(2*3.14159265*f0*time)'
rsp sp p1 50
rsn sn n1 50
lp p1 p2 {lser}
ln n1 n2 {lser}
rlp p2 p3 {rser}
rln n2 n3 {rser}
vip p3 rfp 0
vin n3 rfn 0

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

* Start near steady state so that the storage capacitor settles within the run.
* VREC starts 60 mV high because the load pulls it down by about that much
* during the ten-cycle onset ramp.
.ic v(vrec)={vrec0} v(xdut.xrectifier.mid)={vmid0}
.save v(rfp) v(rfn) i(vip) i(vin) v(vrec) i(vload) i(vstore) v(xdut.xrectifier.mid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let ptarget = 10^(-6/10)*1e-3
let period = 1/915e6

* Cap the step at 30 ps (36 points a cycle). PCE is then within 0.2 point of a
* 5 ps run, and the whole macro stays well under 3 minutes of CPU.

* trial 1 at the estimated amplitude, 60 cycles
set amplitude = 0.74
tran 30p 65.574n 0 30p
let tend = 60*period
let tstart = tend - 20*period
let pinst = v(rfp)*i(vip) + v(rfn)*i(vin)
meas tran trial_pin avg pinst from=$&tstart to=$&tend
meas tran trial_vrec find v(vrec) at=$&tend
meas tran trial_vmid find v(xdut.xrectifier.mid) at=$&tend
let trial1_amp_v = $amplitude
let trial1_pin_w = trial_pin
print trial1_amp_v trial1_pin_w
let next = $amplitude*sqrt(ptarget/trial_pin)
let vrecstart = trial_vrec + 0.06
set amplitude = $&next
set vrecnext = $&vrecstart
set vmidnext = $&trial_vmid

* trial 2 by secant on amplitude squared, 350 cycles from the trial-1 end state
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
wrdata pce.dat v(rfp) v(rfn) i(vip) i(vin) v(vrec) i(vload) i(vstore)
.endc
.end
