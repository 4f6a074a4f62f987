recovery after a VREC dip

.include ../spice/ilmrect.spice

* VREC held high, dipped to 0.45 V for 30 us from 21 us, and brought back
* over {trec}; RF idle
.param vhigh=1.6
vsource source 0 pwl(0 0 1u {vhigh} 20u {vhigh} 21u 0.45 51u 0.45 {51u+trec} {vhigh})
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

* probes for the post script's column names
evref vref 0 xmacro.vref 0 1
erefok refok 0 xmacro.refok 0 1

.save v(vrec) v(vref) v(refok) v(pgood)
.tran 20n {trec+71u} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dip.dat v(vrec) v(vref) v(refok) v(pgood)
.endc
.end
