ilmrect loop: limiter loop gain, broken at VSENSE

.include ../spice/ilmrect.spice

* Norton feed for the rectifier, at rout of 15 kohm (loaded) or about
* 100 kohm (switch open, the rectifier alone)
* The feed starts at an idle level that holds VREC near 1.35 V, well below
* the clamp, and is stepped by the control section until the shunt carries
* ishunt.
* The idle feed carries 5 uA for the macro's own current on top of the
* Norton resistance's share. With 1.5 uA the power-up behind 100 kohm with
* 100 pF stalled at ff_hot near 1.0 V with REFOK low, because the onset
* clamp already draws 3.6 uA there, under the 1.04 V headroom level.
.param rout=15k
.param idle={1.35/rout + 5u}
ifeed 0 vrec dc {idle}
rrectifier vrec 0 {rout}
cstore vrec 0 {cstore}

* cells on their own, so that VSENSE is a separate node
* The reference is supplied from VSENSE as well, because VREF follows its
* supply and so closes a second path from VREC to the OTA.
* The ammeter reads the shunt plus the OTA bias, which the idle point removes.
vshunt vrec vlimiter 0
xlimiter vlimiter vsense vref ib_lim refok 0 limiter
xreference vsense pd 0 vref ib_lim ib_cmp refok reference
xpgood vrec vref ib_cmp refok pd 0 pgood sw_n pgood
xswitch vrec vout sw_n 0 loadswitch

* PD high keeps the switch open under the sensor load
vpd pd vrec 0
rsensor vout 0 500k
csensor vout 0 1p

* loop probe at the break, for voltage and current injection
vprobe vrec vsense dc 0 ac 1
iprobe 0 vsense dc 0 ac 0

* parameters as node voltages, for the control section
vtarget target 0 {ishunt}
vratio ratio 0 {rout}
vidle idlefeed 0 {idle}
.csparam tsettle={600u + 4*rout*cstore}

.control
set num_threads=1
option numdgt=7

* tighten the tolerance so the shunt current resolves to 1 %
* At the default 1e-3 the operating point of the shunt current, a 1 uA part
* of a feed near 120 uA, scattered by 0.1 to 0.3 uA from one feed to the next,
* and the search at ss_cold with 10 pF stopped 10 % off its 1 uA target.
option reltol=1e-5

* find every operating point by a power-up transient
* Newton from the junction guesses fails on this circuit, and gmin or source
* stepping then lands on a different false state at each feed (the reference
* off, REFOK low, or VREC 0.3 V off for the same feed). A transient from zero
* at the fixed feed finds the state that the circuit really powers up into.
* The closed loop settles with its crossover, which is as low as 3.4 kHz at
* 1 uA (ss_cold), so 600 us leaves about thirteen time constants. At 300 us
* the shunt current still scattered by 0.2 to 0.5 uA from one feed to the
* next at ss_cold.
optran 0 0 0 100n $&tsettle 0

* idle point well below the clamp: OTA bias and idle shunt
* Each analysis opens a new plot, so results are kept in variables.
op
let bias_now = i(vshunt)
let rest_now = v(idlefeed) - v(vrec)/v(ratio) - i(vshunt)
let feed_now = v(vref)*35/12/v(ratio) + rest_now + bias_now + v(target)
let refok_now = v(refok)/v(vrec)
set bias = $&bias_now
set ishunt = $&v(target)
set feed = $&feed_now
set vref_idle = $&v(vref)
set refok_idle = $&refok_now
echo "loop: idle point VREC $&v(vrec) V, VREF $vref_idle V, limiter $bias A"

* feed from the expected clamp voltage, then secant steps on the shunt current
* The secant slope is held between 0.7 and 3, and the closest point is kept.
alter ifeed dc = $feed
op
let shunt_now = i(vshunt) - $bias
set shunt = $&shunt_now
echo "loop: first feed $feed A, VREC $&v(vrec) V, shunt $shunt A"
set best_feed = $feed
set best_shunt = $shunt
set slope = 1
set attempt = 0
while $attempt < 5
  let miss = abs($shunt - $ishunt)/$ishunt
  if miss < 0.02
    break
  end
  set feed_last = $feed
  set shunt_last = $shunt
  let feed_next = $feed + ($ishunt - $shunt)/$slope
  set feed = $&feed_next
  alter ifeed dc = $feed
  op
  let shunt_now = i(vshunt) - $bias
  set shunt = $&shunt_now
  echo "loop: feed $feed A, VREC $&v(vrec) V, shunt $shunt A"
  let slope_now = ($shunt - $shunt_last)/($feed - $feed_last + 1e-15)
  if slope_now < 0.7
    let slope_now = 0.7
  end
  if slope_now > 3
    let slope_now = 3
  end
  set slope = $&slope_now
  let closer = abs($shunt - $ishunt) - abs($best_shunt - $ishunt)
  if closer < 0
    set best_feed = $feed
    set best_shunt = $shunt
  end
  let attempt_next = $attempt + 1
  set attempt = $&attempt_next
end

* return to the closest feed, whose operating point is repeated exactly
if $best_feed ne $feed
  set feed = $best_feed
  alter ifeed dc = $feed
  op
  let shunt_now = i(vshunt) - $bias
  set shunt = $&shunt_now
  echo "loop: back to feed $feed A, VREC $&v(vrec) V, shunt $shunt A"
end
let refok_now = v(refok)/v(vrec)
set vref_op = $&v(vref)
set refok_op = $&refok_now
set vrec_op = $&v(vrec)
echo "loop: operating point VREC $vrec_op V, VREF $vref_op V, shunt $shunt A"

* check the operating points
set good = 1
if $vref_idle < 0.3
  echo "loop: VREF is $vref_idle V at the idle point, the reference is off"
  set good = 0
end
if abs($vref_op - $vref_idle) > 0.05*$vref_idle
  echo "loop: VREF moves from $vref_idle V to $vref_op V between the idle and operating points"
  set good = 0
end
if $refok_idle < 0.9
  echo "loop: REFOK is low at the idle point"
  set good = 0
end
if $refok_op < 0.9
  echo "loop: REFOK is low at the operating point"
  set good = 0
end
if abs($shunt - $ishunt) > 0.05*$ishunt
  echo "loop: the shunt carries $shunt A, not $ishunt A"
  set good = 0
end

* loop gain by voltage and then current injection at the probe
* The two ratios are combined as in Middlebrook's double injection, so the
* load of the divider and the reference on VSENSE is counted exactly.
ac dec 40 10 1g
set voltage_plot = $curplot
let voltage_ratio = -v(vrec)/v(vsense)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let current_ratio = -i(vprobe)/(1 + i(vprobe))
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loopgain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)

* write the loop gain for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase_deg

if vecmax(gain_db) < 0
  echo "loop: the loop gain stays below 0 dB, no crossover"
  set good = 0
end
* Crossings are found by walking the sweep, because meas would print its
* intermediate results as figures.
let points = length(gain_db)
let index = 0
let ugf_found = 0
while index lt points - 1
  if gain_db[index + 1] le 0
    let ugf_found = 1
    break
  end
  let index = index + 1
end
let index_180 = 0
let f180_found = 0
while index_180 lt points - 1
  if phase_deg[index_180 + 1] le -180
    let f180_found = 1
    break
  end
  let index_180 = index_180 + 1
end
if abs(phase_deg[0]) gt 90
  echo "loop: the loop gain is not negative feedback at 10 Hz"
  set good = 0
end
if $good = 1
  if ugf_found
    let share = gain_db[index]/(gain_db[index] - gain_db[index + 1])
    let ugf_hz = real(frequency[index])*(real(frequency[index + 1])/real(frequency[index]))^share
    let pm_deg = 180 + phase_deg[index] + share*(phase_deg[index + 1] - phase_deg[index])
    print pm_deg ugf_hz
  else
    echo "loop: no 0 dB crossing up to 1 GHz"
  end
  if f180_found
    let share = (phase_deg[index_180] + 180)/(phase_deg[index_180] - phase_deg[index_180 + 1])
    let gm_db = -(gain_db[index_180] + share*(gain_db[index_180 + 1] - gain_db[index_180]))
    print gm_db
  else
    echo "loop: the phase stays above -180 deg up to 1 GHz, no gain margin"
  end
else
  echo "loop: a check above failed, no figure"
end
.endc
.end
