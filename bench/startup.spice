reference start-up

.include ../spice/ilmrect.spice

* VREC ramp through a small source resistance, RF idle
vsource source 0 pwl(0 0 {tramp} {vdd})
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

* probes for the post script's column names
evref vref 0 xmacro.vref 0 1
erefok refok 0 xmacro.refok 0 1

.save v(source) v(vrec) v(vref) v(refok)
.tran 20n {tramp+25u} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat v(source) v(vrec) v(vref) v(refok)
.endc
.end
