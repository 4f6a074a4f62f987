power-good edges on a slow rise of VREC through VRISE

.include ../spice/ilmrect.spice

* VREC source, RF idle. The first run finds VRISE on a 15 mV/us ramp. The
* second holds 1.15 V while REFOK and the comparator enable settle, climbs at
* 50 mV/us to 40 mV under that VRISE and then at 2 mV/us to 20 mV over it.
* WINDOW is high during the slow climb, for the measurement.
* The control block sets VSTART, TSTART and TEND from the VRISE it finds.
.param slow=0
.param vstart=1.41
.param tstart=13.2u
.param tend=43.2u
vramp ramp 0 pwl(0 0 1u 1.15 10u 1.15 50u 1.75)
vslow slow 0 pwl(0 0 1u 1.15 8u 1.15 {tstart} {vstart} {tend} {vstart+0.06})
vwindow window 0 pwl(0 0 {tstart} 0 {tstart+1n} 1 {tend} 1 {tend+1n} 0)
bsource source 0 v = slow > 0.5 ? v(slow) : v(ramp)
rsource source vrec 100
cstore vrec 0 10p
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* PD driven low
vpd pdrive 0 0
rpd pdrive pd 10k

* sensor load
rsensor vout 0 500k
csensor vout 0 1p

.save v(source) v(vrec) v(pgood) v(window)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* find VRISE on the fast ramp
tran 20n 50u 0 20n uic
meas tran vrise_found find v(vrec) when v(pgood)=0.75 rise=1

* the slow climb, the step held at 1 ns through the whole run
let vstart = vrise_found - 0.04
let tstart = 8e-6 + (vstart - 1.15) / 50e3
let tend = tstart + 0.06 / 2e3
let tstop = tend + 1e-6
alterparam vstart = $&vstart
alterparam tstart = $&tstart
alterparam tend = $&tend
alterparam slow = 1
reset
tran 1n $&tstop 0 1n uic
wrdata pgslow.dat v(source) v(vrec) v(pgood) v(window)
.endc
.end
