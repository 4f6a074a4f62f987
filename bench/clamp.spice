ilmrect clamp: VREC from RF onset at 0 dBm or more delivered, switch open
.include ../spice/ilmrect.spice
.include rfsource.spice

* RF drive
* No power search. The clamped rectifier takes less power than a matched load,
* so 1.8 V open-circuit delivered only -1.1 dBm at ss_cold. 2.6 V delivers more
* than 0 dBm at every corner, which is the stricter case. The post script
* refuses the run if the last 20 cycles deliver less than 0 dBm.
xsource srcp srcn 0 rfsource amplitude=2.6 onset=0
vip srcp rfp 0
vin srcn rfn 0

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

* run from onset to 1 us past REFOK, which rises near 4.5 us at tt and
* 2.9 us at ss_cold, so that the onset clamp's release is inside the run
* The step is capped at 30 ps (36 points a cycle), as in the pce bench.
stop when v(xdut.refok) > 1.2
tran 30p 8u 0 30p
let tnow = time[length(time)-1]
if tnow < 7.9u
  let tend = tnow + 1u
  delete all
  stop when time > $&tend
  resume
end

* check that REFOK rose, so that the limiter loop holds VREC at the end
let last = length(time) - 1
let refok_share = v(xdut.refok)[last]/v(vrec)[last]
let vrec_end = v(vrec)[last]
echo "clamp: REFOK share $&refok_share at the end, VREC $&vrec_end V"
if refok_share gt 0.9
  wrdata clamp.dat v(rfp) v(rfn) i(vip) i(vin) v(vrec)
else
  echo "clamp: REFOK is still low at the end of the run, no waveform written"
end
.endc
.end
