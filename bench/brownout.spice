brown-out after the field is lost

.include ../spice/ilmrect.spice

* Norton feed of a rectifier near 15 kohm, lost at 30 us
.param feed=120u
.param rout=15k
bfeed 0 vrec i=feed*(1-min(1, max(0, (time-30u)/10n)))*max(0, 1-v(vrec)/(feed*rout))
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* storage and sensor load
cstore vrec 0 {cstore}
rsensor vout 0 500k
csensor vout 0 1p

* PD held low by its driver
vpd pd 0 0

.save v(vrec) v(vout) v(pgood)
.tran 10n 60u uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata brownout.dat v(vrec) v(vout) v(pgood)
.endc
.end
