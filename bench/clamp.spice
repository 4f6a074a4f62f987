ilmrect clamp: VREC from RF onset at 0 dBm or more delivered, switch open
.include ../spice/ilmrect.spice

* RF drive
* No power search: 1.8 V open-circuit differential (4 mW available) delivers
* more than 0 dBm at every corner, which is the stricter case. The post script
* refuses the run if the last 20 cycles deliver less than 0 dBm.
* The series inductors resonate the rectifier's 110 fF differential input.
.param f0=915e6 amp=1.8 lser=140n rser='2*3.14159265*f0*lser/30' tramp='10/f0'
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

* macro
xdut rfp rfn vrec vout pgood pd 0 ilmrect

* PD at 0 or VREC through 10 kohm
epd pdlevel 0 vrec 0 {pd}
rpd pd pdlevel 10k

* storage and sensor load
cstore vrec 0 {cstore}
rsensor vout 0 500k
csensor vout 0 1p

.save v(rfp) v(rfn) i(vip) i(vin) v(vrec) v(xdut.refok)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* run from onset to 1 us past the 2 us that the reference takes to settle
* Cap the step at 30 ps (36 points a cycle), as in the pce bench.
tran 30p 3u 0 30p

* check that REFOK rose, so that the limiter loop holds VREC at the end
meas tran refok_end find v(xdut.refok) at=2.99u
meas tran vrec_end find v(vrec) at=2.99u
let refok_ratio = refok_end/vrec_end
print refok_ratio vrec_end
if refok_ratio > 0.9
  wrdata clamp.dat v(rfp) v(rfn) i(vip) i(vin) v(vrec)
else
  echo "REFOK is still low at the end of the run, no waveform written"
end
.endc
.end
