power-good start-up cases

.include ../spice/ilmrect.spice

* VREC held between the thresholds, RF idle
vsource source 0 pwl(0 0 1u 1.38)
rsource source vrec 1k
cstore vrec 0 100p
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* Case a runs first: VREC reaches 1.38 V within 1 us while VREF is still
* near zero, with PD low. Case b follows on the same run: PD is driven
* high at 20 us and released at 30 us, with REFOK already high.
vpd pdrive 0 pwl(0 0 20u 0 20.1u 1.38 30u 1.38 30.1u 0)
rpd pdrive pd 10k

* sensor load
rsensor vout 0 500k
csensor vout 0 1p

.save v(vrec) v(pgood)
.tran 20n 45u 0.3u uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pgstart.dat v(vrec) v(pgood)
.endc
.end
