power-down pin modes

.include ../spice/ilmrect.spice

* Norton feed strong enough to need the limiter
.param feed=300u
.param rout=15k
bfeed 0 vrec i=feed*min(1, time/1u)*max(0, 1-v(vrec)/(feed*rout))
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* storage and sensor load
cstore vrec 0 100p
rsensor vout 0 500k
csensor vout 0 1p

* PD open (pdcase 0), or driven by the sensor from its own VOUT supply
* through 10 kohm for 1 us from 30 us (pdcase 1); the driver is open
* outside that pulse, so only the macro's own pull-down holds PD.
bsensor 0 pd i=pdcase*(time > 30u)*(time < 31u)*(v(vout)-v(pd))/10k

.save v(vrec) v(pgood) v(vout) v(pd)
.tran 10n 60u uic

.control
set num_threads=1
run
meas tran vrec_max_v max v(vrec)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pdmodes.dat v(vrec) v(pgood)
.endc
.end
