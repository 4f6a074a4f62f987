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
option numdgt=12

* run from onset to REFOK, then on in steps of 0.25 us until the 20-cycle
* mean of VREC rises by less than 1 mV/us over the last 0.5 us
* A falling mean also ends the run, because the figure is the peak and the
* loop approaches its level without overshoot. Waiting for a falling VREC to
* settle as well would cost about 40 s of CPU for each further microsecond.
* The run goes on for at least 0.75 us past REFOK, so that a slow start of
* the hand-over is not missed, and the count of steps bounds it at 15 us past
* REFOK. At ff_hot VREC climbs from the onset level at the OTA's slew and
* was still rising at 1.06 mV/us 10 us past REFOK. A run that ends with VREC
* still rising is refused by the post script.
* The step is capped at 100 ps (11 points a cycle). At tt on 10 pF a 30 ps cap
* gave a peak 1 mV lower and 0.12 dB more delivered power, for twice the CPU.
stop when v(xdut.refok) > 1.2
tran 30p 20u 0 100p
let period = 1/915e6
let settled = 0
let chunk = 0
while (chunk < 60) and (settled = 0)
  let tnow = time[length(time) - 1]
  if tnow > 19.7u
    break
  end
  delete all
  let tnext = tnow + 0.25u
  stop when time > $&tnext
  resume
  let tnow = time[length(time) - 1]
  let end_from = tnow - 20*period
  let early_to = tnow - 0.5u
  let early_from = early_to - 20*period
  meas tran mean_end avg v(vrec) from=$&end_from to=$&tnow
  meas tran mean_early avg v(vrec) from=$&early_from to=$&early_to
  let slope = (mean_end - mean_early)/0.5u
  echo "clamp: at $&tnow s the 20-cycle mean is $&mean_end V, moving $&slope V/s"
  if (slope < 1e3) and (chunk >= 2)
    let settled = 1
  end
  let chunk = chunk + 1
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
