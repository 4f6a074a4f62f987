power-good thresholds

.include ../spice/ilmrect.spice

* VREC source with the storage capacitor, RF idle
vsource source 0 pwl(0 0 1u 1.15 8u 1.15 30u 1.7 52u 1.15)
rsource source vrec 1k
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

* The triangle starts at 8 us, after REFOK and the comparator enable.
* Its 25 mV/us slope keeps the run short; the divider's feed-forward
* capacitor holds the tap lag to a few mV at this rate.
.save v(vrec) v(pgood)
.tran 20n 52u 2u uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata threshold.dat v(vrec) v(pgood)
.endc
.end
