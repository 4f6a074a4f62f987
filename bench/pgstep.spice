power-good response to VREC steps

.include ../spice/ilmrect.spice

* VREC source, RF idle; the first run ramps, the second steps
.param vrise=1.45
.param stepped=0
vramp ramp 0 pwl(0 0 1u 1.15 10u 1.15 50u 1.75)
vstep step 0 pwl(0 0 1u 1.15 10u 1.15 10.1u {vrise-0.03} 20u {vrise-0.03} 20.1u 1.15 30u 1.15 30.1u {vrise+0.03} 40u {vrise+0.03})
bsource source 0 v = stepped > 0.5 ? v(step) : v(ramp)
rsource source vrec 100
cstore vrec 0 100p
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* PD driven low
vpd pdrive 0 0
rpd pdrive pd 10k

* sensor load
rsensor vout 0 500k
csensor vout 0 1p

* The ramp starts at 10 us from 1.15 V, with REFOK settled, and rises at
* 15 mV/us. The small source resistance keeps the 0.1 us steps sharp.
.save v(source) v(vrec) v(pgood)
.tran 20n 50u 0 20n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* find VRISE on the ramp
run
meas tran vrise_found find v(vrec) when v(pgood)=0.75 rise=1
wrdata pgstep_ramp.dat v(source) v(vrec) v(pgood)

* step to 30 mV either side of it
alterparam vrise = $&vrise_found
alterparam stepped = 1
reset
run
wrdata pgstep.dat v(source) v(vrec) v(pgood)
.endc
.end
