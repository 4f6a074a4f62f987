ilmrect onset: VREC held by the onset clamp before REFOK, Norton feed, RF idle

.include ../spice/ilmrect.spice

* Norton feed of about 56 uA at 1.6 V, the limiter's current at the onset
* level in the -6 dBm wake-up at ss_cold, from zero as at power-up, so REFOK
* is held low by the reference's own settling while the onset clamp holds VREC
.param feed=120u voc=3
bfeed 0 vrec i=feed*max(0, 1-v(vrec)/voc)
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* storage and sensor load
cstore vrec 0 100p
rsensor vout 0 500k
csensor vout 0 1p

* PD driven low through its driver's resistance
vpd pdrive 0 0
rpd pdrive pd 10k

.save v(vrec) v(xmacro.refok)

.control
set num_threads=1
option numdgt=7

* run from zero until REFOK rises, at most 12 us
stop when v(xmacro.refok) > 0.8
tran 2n 12u 0 2n uic
let last = length(time) - 1
let tref = time[last]
if tref > 11.9u
  echo "onset: REFOK did not rise within 12 us, no figure"
else
  * the level just before REFOK, and its slope over the 0.5 us before that
  let t_end = tref - 20n
  let t_early = t_end - 0.5u
  meas tran vrec_end find v(vrec) at=$&t_end
  meas tran vrec_early find v(vrec) at=$&t_early
  let slope = (vrec_end - vrec_early)/0.5u
  echo "onset: REFOK at $&tref s, VREC $&vrec_end V, moving $&slope V/s"
  * A VREC still rising by more than 20 mV/us has not reached the onset
  * level, so the run gives no figure rather than a low one.
  if slope < 20e3
    let onset_v = vrec_end
    print onset_v
  else
    echo "onset: VREC had not reached the onset level when REFOK rose, no figure"
  end
end
.endc
.end
