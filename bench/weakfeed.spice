weak-field band: Norton feed swept slowly through VRISE

.include ../spice/ilmrect.spice

* Norton feed behind the rectifier's switch-open output resistance
* The open-circuit level holds at 1.45 V while the reference and the comparator
* start, climbs at 2 mV/us through the band where PGOOD can duty-cycle, and
* falls back so that PGOOD always has a last falling edge.
.param rout=100k
vopen open 0 pwl(0 1.45 25u 1.45 325u 2.05 400u 1.2)
bfeed 0 vrec i=max(0, (v(open)-v(vrec))/rout)
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* storage and sensor load
cstore vrec 0 100p
rsensor vout 0 500k
csensor vout 0 1p

* PD driven low
vpd pdrive 0 0
rpd pdrive pd 10k

* Cap the step at 10 ns. At 20 ns a slow crossing of VRISE showed a false
* 20 ns PGOOD pulse that 2, 5 and 10 ns caps do not show.
.save v(open) v(vrec) v(vout) v(pgood)
.tran 10n 400u 0 10n uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata weakfeed.dat v(open) v(vrec) v(vout) v(pgood)
.endc
.end
