ilmrect limiterloop: loop gain of the limiter alone, broken at VSENSE

* Norton feed for the rectifier
* The feed is stepped by the control section until the shunt carries ishunt.
.param rout=15k
ifeed 0 vrec dc 90u
rrectifier vrec 0 {rout}
cstore vrec 0 {cstore}

* limiter with VREF, IBIAS and REFOK from ideal sources
* VREF is the reference's typical level. REFOK follows VREC, as the
* reference's own output does once it has settled.
vshunt vrec vlimiter 0
xlimiter vlimiter vsense vref ibias refok 0 limiter
vref vref 0 0.6
ibias vsense ibias 150n
erefok refok 0 vrec 0 1

* loop break: DC through the inductor, AC drive through the capacitor
lbreak vrec vsense 1n
cinject drive vsense 1f
vdrive drive 0 dc 0 ac 1

* bound VREC for .op only, as in the loop bench
dbound vrec bound dbound
vbound bound 0 2.5
.model dbound d is=1e-18 n=1

* parameters as node voltages, for the control section
vtarget target 0 {ishunt}
vratio ratio 0 {rout}

.control
set num_threads=1
option numdgt=7

* idle point well below the clamp: OTA bias and idle shunt
op
let bias_now = i(vshunt)
let rest_now = 90e-6 - v(vrec)/v(ratio) - i(vshunt)
let feed_now = 0.6*35/12/v(ratio) + rest_now + bias_now + v(target)
set bias = $&bias_now
set ishunt = $&v(target)
set feed = $&feed_now
echo "limiterloop: idle point VREC $&v(vrec) V, limiter $bias A"

* step the feed up to the expected clamp in small steps, then correct it
let step_ratio = ($feed/90e-6)^(1/8)
set ratio = $&step_ratio
set feed_now = 90e-6
repeat 8
  let feed_step = $feed_now*$ratio
  set feed_now = $&feed_step
  alter ifeed dc = $feed_now
  op
end
let shunt_now = i(vshunt) - $bias
set shunt = $&shunt_now
let feed_next = $feed + $ishunt - $shunt
repeat 4
  set feed_last = $feed
  set shunt_last = $shunt
  set feed = $&feed_next
  alter ifeed dc = $feed
  op
  let shunt_now = i(vshunt) - $bias
  set shunt = $&shunt_now
  echo "limiterloop: feed $feed A, VREC $&v(vrec) V, shunt $shunt A"
  let slope = ($shunt - $shunt_last)/($feed - $feed_last + 1e-15)
  if abs(slope) < 0.05
    let slope = 1
  end
  let feed_next = $feed + ($ishunt - $shunt)/slope
end

* check the operating point
set good = 1
if abs($shunt - $ishunt) > 0.05*$ishunt
  echo "limiterloop: the shunt carries $shunt A, not $ishunt A"
  set good = 0
end
if v(vrec) < 1.5
  echo "limiterloop: VREC is $&v(vrec) V, below the clamp, so the loop is not in control"
  set good = 0
end

* loop gain from the return at VREC
alter lbreak = 1e9
alter cinject = 1
ac dec 40 10 1g
let loopgain = -v(vrec)/v(vsense)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
if vecmax(gain_db) < 0
  echo "limiterloop: the loop gain stays below 0 dB, no crossover"
  set good = 0
end
if abs(phase_deg[0]) gt 90
  echo "limiterloop: the loop gain is not negative feedback at 10 Hz"
  set good = 0
end

* walk the sweep to the first 0 dB crossing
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
if ($good = 1) and (ugf_found = 1)
  let share = gain_db[index]/(gain_db[index] - gain_db[index + 1])
  let ugf_hz = real(frequency[index])*(real(frequency[index + 1])/real(frequency[index]))^share
  let pm_deg = 180 + phase_deg[index] + share*(phase_deg[index + 1] - phase_deg[index])
  print pm_deg ugf_hz
else
  echo "limiterloop: no valid crossing, no figure"
end
.endc
.end
