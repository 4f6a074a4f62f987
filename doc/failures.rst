Design failures
===============

Each entry is a circuit or bench that did not work, with its cause, its fix
and the run that showed it. Runs named ``signoff sim`` were made with
``signoff sim signoff/ilmrect.toml BENCH --corner CORNER`` on the schematic
netlists. Scratch runs were plain ngspice decks on one cell.


Wake-up source off resonance
----------------------------

The first wakeup run at tt (``signoff sim``, 100 pF) left VREC at 29 mV
after 9.5 us. The shared RF source still had 19 nH a side, which resonates
nothing near 915 MHz with the rectifier's differential input of about
110 fF, so the pins saw a small part of the available voltage. The source
now defaults to 140 nH a side (280 nH in series with 110 fF resonates at
about 908 MHz), and every RF bench uses that one source.

Whole-macro RF runs too slow
----------------------------

The same wakeup run took 15.7 minutes of CPU, against a budget of 3. A
scratch run of the first 300 ns after onset took 31 s with the first-cut
cells and 2.8 s when their resistors were swapped for linear stand-ins,
which was done for that profile only. Each res_xhigh_po segment is a
subcircuit of two voltage-dependent behavioural resistors that are evaluated
at every iteration, and the first cuts drew 156 of them as equal short
units. Every resistor leg is now one to three long devices, with the ratios
kept exact.

PGOOD edges counted before VREC rose
------------------------------------

The edge count compared PGOOD with 70 % and 30 % of VREC only. Near
VREC = 0 a few millivolts of PGOOD passed as high, so a run could show a
rising edge before the rail existed. The levels now have floors of 0.5 V
(high) and 0.2 V (low), and a test feeds a small ripple on a rising rail.

Deep n-well diode stops the transient at ff_hot
-----------------------------------------------

Scratch runs of the rectifier alone at ff_hot stopped with "timestep too
small" at 5 of 8 drive levels once the p-well to deep n-well junction of the
stage-2 NMOS was drawn as the kit's ``diode_pw2dn``. Its tiny series
resistance adds a very stiff internal node. The deep n-well to substrate
junction stayed the kit's ``diode_ps2dn`` (0 of 8 failed), and the p-well
junction became a linear 62 fF capacitor. Gear integration also cures it,
but would have changed the method of every bench. Both elements left the
schematic once the rectifier was drawn, because Magic's extraction gives
these junctions as linear area capacitors (0.12 fF/um2) and no diode.

PCE bench near its own settling test
------------------------------------

The first two-trial pce bench ramped the carrier in from t = 0, which pulled
VREC down by about 100 mV. The rectifier's output resistance is 50 to
130 kohm, far above the 15 kohm load, so VREC recovered slowly, and at
ss_cold the storage capacitor still carried 0.92 % and 0.96 % of the load
current at the end (``signoff sim pce --corner ss_cold``), just inside the
1 % that the measurement allows. The bench now starts with the carrier at
full amplitude and takes the second trial's starting VREC from the first
trial's load current. The same corner then settles to 0.06 %.

Reference overshoot at start-up
-------------------------------

In scratch runs of the reference the start-up transistor held VP low until
VN had passed its final value, so VREF went to 1.0 to 1.3 V and came back
with a time constant of 0.5 to 0.75 us. REFOK then rose with VREF 3.8 %
high. The kick now injects current from VP into VN and is ended from VREF,
which removed the overshoot.

Start-up kick that never ended
------------------------------

With the kick's pull-down gated from VN and 1 um wide, the MU pull-up stack
won on the sign-off models, so the kick stayed on. VREF sat at 0.77 V (tt)
or 1.47 V (ff_hot) and REFOK never rose. Gating the pull-down from VREF
fixed it, with about two times margin at ff_hot. The same change brought
the ss_cold settling from 6.96 us to 3.4 us, because the earlier kick ended
at about 15 % of the final current.

Scratch models that accepted what sign-off rejects
--------------------------------------------------

Scratch decks on the kit's binned library accepted a pfet with L = 60 um,
and the first ``signoff sim`` run then failed with "could not find a valid
modelname", because the continuous models that sign-off uses allow L up to
20 um. A pfet of W 0.42 um and L 20 um also stopped with a fatal output
conductance error at ss. Scratch decks now use the sign-off model header,
and the MU stack is 1 um by 20 um.

Core stuck until VREC reached 1.15 V
------------------------------------

An lvt cascode on the reference's 8x side, gated from VREF, kept the core
in a low-current state (NS near 3 mV) until VREC reached about 1.15 V on a
slow ramp (scratch), because the cascode needed VREF to conduct and VREF
needed the core. The cascode is now a native nfet_03v3_nvt gated from VN. A
PMOS cascode on the MPA side held the core off until about 1.1 V at
ss_cold in the same way, and was removed. Only the VREF output keeps its
PMOS cascode.

Timer coupling into VN
----------------------

With the timer's headroom gate MPT2 drawn at 1 um by 10 um, the
``signoff sim startup`` run gave settle_us = 7.7 us, against 5 us. The
device's channel charge coupled onto VN when the timer node rose. At
0.42 um by 2 um it settles in 4.43 us at ss_cold.

REFOK before VREF has settled
-----------------------------

The row on VREF's error when REFOK rises (``signoff sim startup`` at the
three corners) is still missed: 3.4 % at tt and 2.8 % at ff_hot on a 1 us
ramp, and 1.03 % at tt and 18 % at ff_hot on a 100 us ramp (``signoff run``
after the Miller capacitor was halved; the 1 us figures were 2.1 % and 2.4 %
before). On the fast ramp VREF overshoots
by about 9 % after the kick and decays with a time constant near 1 us. On
the slow ramp the timer is gated by a headroom device that trips near
0.55 V at ff_hot, while VREF needs VREC above about 0.87 V there. Three
attempts were run (scratch decks on the sign-off model header, 1 us and
100 us ramps):

1. The headroom gate MPT2 with its gate on VN, which is in the cell. It
   gives the figures above.
2. MPT2 with its gate on VREF. The 100 us ramp at tt improved from 1.06 %
   to 0.32 %, but at ss_cold the timer needs more than 1.5 V and REFOK
   never rose.
3. A kick-ending device MD three times wider, so the kick stops sooner.
   The 1 us ramp improved to 0.79 % (tt) and 0.91 % (ff_hot), but the
   ss_cold settling time grew from 4.39 to 5.47 us, past the 5 us limit,
   and the ff_hot slow ramp stayed at 18 %.

A threshold made of device thresholds trips too early at ff_hot or too late
at ss_cold. Comparing VREC with VREF in a small comparator is the next
design step.

PGOOD latched at 1.37 V after the reference was made faster
-----------------------------------------------------------

The pgstart run at tt and ff_hot (``signoff sim pgstart``) gave one PGOOD
edge with VREC held at 1.37 V, below VRISE, once REFOK came about 3 us
earlier. The 10 x 10 um feed-forward capacitor of the power-good divider
overcompensated it, so a 1 us step of VREC left the rising tap 25 mV high
for about 2 us, and the comparator was enabled while the tap still read
above VREF. Once PGOOD rose, the tap switched to the falling one and held
it. At 8.5 x 8.5 um the tap trails a 25 mV/us ramp by a few millivolts and
pgstart gives no edge at any corner.

Shunt wider than the model bins
-------------------------------

The first limiter drew the shunt and its floor diode as single W = 400 um
devices, which the models reject ("could not find a valid modelname" in a
scratch transient). The shunt is now two W = 100 um devices and the floor
twelve, repeated as instances.

Loop gain near one at 1 uA
--------------------------

In the first loop runs the floor diode was as wide as the shunt, so the
idle shunt current was about 100 nA and the gate sat within 100 mV of the
floor, where the OTA's output device left saturation. The loop gain at DC
was about one and the feed correction barely moved the shunt current. The
floor is now six times the shunt, which puts the idle shunt near 14 nA.

Second feedback path through the reference
------------------------------------------

VREF moved with VREC by about 35 mV/V in the first reference, and with
only the divider broken at VSENSE that inner loop gave a measured loop gain
of +10 at 10 Hz, so the 100 uA phase margin meant nothing. The loop bench
now supplies the reference from VSENSE too, and the reference was cascoded
down to about 1 mV/V.

False operating point of the loop bench
---------------------------------------

A fresh operating point with a feed of 0.5 mA or more landed at VREC 8.7 V
and VREF 6.4 V, and node sets did not help. The loop bench now has a diode
from VREC to 2.5 V, which is reverse-biased at every true operating point,
and checks VREF, REFOK and the shunt current before it prints a figure.

Clamp-step source wired backwards
---------------------------------

The first clampstep run delivered only -12.5 dBm because the step source
subtracted from the field. With the sign fixed, 1.8 V and 2.2 V
open-circuit still delivered only -1.2 and -0.1 dBm into the clamped
rectifier, so the step now goes to 2.6 V (+0.8 dBm).

Miller capacitor stalls start-up
--------------------------------

With a 5 pF Miller capacitor between VREC and the shunt gate, the rising
VREC pushed about C dVREC/dt into the gate before REFOK. The only pull-down
there, the long onset-clamp device on REFOKB, sinks well under 1 uA near
VREC 0.6 V. The gate followed VREC, the shunt drew about 25 uA at 0.6 V, and
VREC crawled from 0.6 to 0.9 V between 1 and 3 us (scratch wake-up deck at
tt with internal nodes saved). PGOOD rose at 7.98 us, against 8 us
(``signoff sim`` wakeup at tt, schematic).

Switching the capacitor onto the gate only at REFOK removed the stall, but
joining its 5 pF to the gate pulled the gate down and VREC overshot to
2.02 V (scratch wake-up deck at tt). A slow, staged join held the gate, but
the clamp diode then had to carry the join current, and VREC rose to 1.98 V
(scratch clamp deck at ss_cold on 10 pF, 1.8 V drive). The capacitor is now
2.5 pF and always on the gate. PGOOD rises at 6.82 us at tt, and the
clamp-step peak at ss_cold moved from 1.81 V (``signoff sim clampstep``,
5 pF) to 1.82 V (``signoff run``, 2.5 pF), both on the schematic.

REFOK chatter on a rippled VREC
-------------------------------

At 0 dBm on 10 pF, VREC carries about 0.1 V of RF ripple, and the timer
node crossed the first inverter's threshold over a few hundred ns. REFOK
toggled about ten times between 2.9 and 3.06 us (scratch clamp run at
ss_cold). A weak pull-up from the first inverter's output back onto the
timer node now latches REFOK on its first edge.

Clamp bench under 0 dBm at ss_cold
----------------------------------

The first ``signoff sim clamp --corner ss_cold`` run gave no figure, because
1.8 V open-circuit delivered only -1.06 dBm into the clamped rectifier and
the measurement refuses less than 0 dBm. The bench now drives 2.6 V, as the
clampstep bench does, and stops 1 us after REFOK so that a run stays under
3 minutes of CPU (166 s at ss_cold). The row gives 1.832 V at ss_cold on
10 pF (``signoff run``, schematic).

Wake-up run ended before PGOOD at ss_cold
-----------------------------------------

In the first whole ``signoff run`` the ss_cold wake-up gave no figure,
because PGOOD rose near 9.3 us and the run was capped at 9.5 us, which left
no time to judge VOUT. The cap is now 14 us, and the run stops 1.5 us after
PGOOD as before.

Quiescent current read before it settled
----------------------------------------

The idle bench read the enabled current from 30 to 40 us. In scratch runs
with the shunt gate saved, the gate was still falling from the onset-clamp
level there. The window read 1.14 uA with the previous limiter and 1.29 uA
with a switched-capacitor variant, against a settled 1.11 uA. The
bench now reads it from 70 to 80 us and prints no figure unless the 60 to
70 us window agrees to 1 %.

Shunt leakage at ff_hot stops the loop at 1 uA
----------------------------------------------

In the ``signoff run`` at ff_hot, the loop runs at 1 uA of shunt current
give no phase margin. At 70 C the 0.15 um shunt leaks about 1 uA with its
gate at the floor (0.29 V against a floor of 0.22 V, DIBL at 1.7 V of
drain), so the OTA sits at its output limit and the loop gain peaks at
-6.2 dB. A scratch run with a floor of 24 times the shunt (48 diodes) only
raised the peak to -0.04 dB. The row stays open in the pending list. A
shunt with less DIBL, or a floor that copies the shunt's drain voltage, is
the next design step.

Rectifier layout shorted to the substrate
-----------------------------------------

The first extraction of the drawn rectifier (``signoff extract
signoff/rectifier.toml``) reported VREC and VSS shorted through the
substrate, with every inner net merged. The script had passed the device
width to the generator, which takes the finger width, so the diffusion was
2.5 um tall while the widened met1 stripes were 5 um and ran into the gate
contacts. The script now passes the finger width, and DRC and LVS pass in
``signoff run signoff/rectifier.toml``.

Schematic RF benches detuned without wire loads
-----------------------------------------------

With the estimated wire loads gone from the rectifier's schematic, the
schematic wake-up at ss_cold (``signoff sim signoff/ilmrect.toml wakeup
--corner ss_cold --schematic``) raised PGOOD at 13.03 us and printed no
figure. The likely cause, which was not checked further, is that the
140 nH source is tuned to the input capacitance with the pin loads, which
the bare schematic lacks. The RF rows run on the extracted
rectifier, whose pins carry their drawn loads, so use ``--schematic`` for
the RF benches only with that in mind.

REFOK lost under mismatch when VREC passed 1.4 V
------------------------------------------------

The threshold bench with its 30 mismatch samples gave no figure at two
corners (``signoff sim threshold`` at ss_cold and ff_hot, extracted
rectifier and limiter). At ss_cold sample 6 REFOK rose near 10 us and fell
again at VREC 1.42 V, so PGOOD never rose. At ff_hot sample 11 REFOK dipped
near VREC 1.59 V and PGOOD rose twice. The settling comparator's output Q2
cannot rise above the common mode of its PMOS pair, so its high level stays
near 0.7 to 0.9 V whatever VREC is. The NAND that combines it with K2 trips
near mid-rail, and once VREC passed about 1.4 V it read Q2 as low. Q2 now
drives a regular-Vt common-source stage with a 30 nA load from VP and an
inverter, so the NAND sees a rail-to-rail QR. Both corners then gave all 30
samples.

Falling threshold under 1.2 V at 3 sigma
----------------------------------------

With every sample measured, the ss_cold falling threshold at 3 sigma was
1.1985 V against 1.2 V (``signoff sim threshold --corner ss_cold``). On the
bench's 25 mV/us ramp PGOOD fell 0.86 us after the tap crossed VREF, which
puts the measured VFALL about 20 mV under the static one, and the falling
path is longer than the 0.5 us that the brown-out budget assumes. The
first stage slews O1 into the gate and Miller capacitance of the 2 um2
second-stage PMOS.

The hysteresis leg was cut from 110 to 100 um and the top leg lengthened
from 1740 to 1750 um, so VRISE is unchanged and VFALL is 0.7 % higher. The
hysteresis and top-leg capacitors were scaled with their resistors (22 by
22 um and 6.38 by 6.38 um). The 3-sigma VFALL is now 1.2099 V (tt),
1.2073 V (ss_cold) and 1.2301 V (ff_hot), and the 3-sigma hysteresis is at
least 142 mV.

The second-stage PMOS was also shrunk to 0.42 by 0.84 um at the same W/L.
That raised VFALL by 9 mV and brought the falling delay to 0.46 us (0.35 us
rising) in a scratch run at ss_cold, but at ff_hot 4 of the 30 samples then
gave two PGOOD edges at the rising threshold (``signoff sim threshold
--corner ff_hot``, sample 7 among them). When PGOOD rises the pair switches
to the higher tap, the step kicks O1 up for a few ns, and the faster second
stage pulled O2 back under the NAND's threshold. On those four samples a
device of 0.63 by 1.26 um left a 32 mV dip of O2 after the edge, 0.84 by
1.68 um a 16 mV dip, and the original 1 by 2 um none. The original device
was kept, so the falling path is still about 0.8 us. A faster comparator
needs hysteresis in the PGOOD gate or a make-before-break tap switch first.

REFOK edge couples into VREF through the drawn limiter
------------------------------------------------------

Once the limiter was simulated from its layout, the startup bench on a 1 us
ramp missed the row on VREF's error when REFOK rises at tt (1.33 %) and
ff_hot (1.67 %, 2.57 % before the Q2 restore above), and the dip bench
missed the row on VREF's error at the new PGOOD edge at ss_cold (1.20 %)
and ff_hot (1.29 %). The ss_cold reference settling read 6.37 us
against 5 us on the merged cells. In every case VREF had settled before
REFOK rose (0.27 % at tt in a scratch run) and was thrown out of its band by
the REFOK edge itself:

- The extracted limiter couples its IBIAS wire to REFOK (12.3 fF) and to
  VREF (12.0 fF). The REFOK edge lifts IBIAS for about 20 ns and VREF with
  it by about 10 mV. Deleting either capacitor from the extracted netlist
  brought the tt figure to 0.41 % or 0.33 % (scratch runs).
- The limiter's tail boost, switched on by REFOK, lifts the OTA tail by
  0.24 V at ff_hot, which pulls VREF up by 34 mV through the input pair's
  gate. With the boost switch held off the ff_hot figure was 0.53 %.
- At ss_cold the same edge pulled VREF to 0.5980 V, 0.2 mV under the 1 %
  band, so the settling time was read at that edge (7.35 us) instead of at
  the core's own settling (5.77 us). With the Q2 restore above the dip
  stops 0.2 mV inside the band and the figure is 4.79 us, so this row holds
  with almost no margin until the coupling is removed.

The extracted limiter also couples VREF to VSENSE by 12.9 fF, and deleting
that capacitor gave 4.71 us at ss_cold on the merged cells.

Four changes in the reference were tried (scratch runs, 1 us ramp, errors
at tt, ss_cold and ff_hot):

1. A REFOK pull-up limited to two mirror units (120 nA), so that REFOK
   rises over about 1 us. The errors grew to 1.66, 0.56 and 3.92 %, because
   the limiter's onset clamp and boost then move for the whole slow edge.
2. A MIM capacitor on VREF of 0.29 pF, then 0.58 pF, to swamp the coupled
   charge. The errors grew to 3.15, 0.43 and 6.37 %, then 3.74, 2.23 and
   9.91 %, and the ss_cold settling went to 6.81 and 10.2 us, because the
   start-up kick is ended from VREF and a slower VREF lets the core
   overshoot.
3. A MIM capacitor on IB_LIM of 0.1, 0.2 and 0.4 pF, to hold the limiter's
   IBIAS node still at the edge. The tt error went to 1.04, 0.87 and
   0.74 %, the ff_hot error to 2.81, 2.70 and 0.80 %, and the ss_cold
   settling to 4.63, 3.85 and 5.75 us. The figures do not move steadily
   with the capacitance and the largest one misses at ss_cold, so none was
   kept.
4. A 1 or 3 Mohm series resistor between the REFOK driver and the pin, so
   the edge into the limiter takes some tens of ns. The tt error went to
   0.37 and 0.08 %, but the ff_hot error stayed at 2.36 and 5.19 %, and the
   ss_cold settling read 6.49 and 4.85 us.

Apart from the VREF capacitors, which slow the reference itself, the
variants moved the ss_cold settling between 3.85 and 6.49 us and the ff_hot
error between 0.8 and 5.2 % with no steady trend, because both figures are
read where the edge's kick leaves the 1 % band. A change in the reference
can only move the kick, not remove it.

The coupling has to be removed where it enters: a kickback filter on the
limiter's VREF input (as in the power-good cell), the IBIAS wire routed
away from REFOK and VREF, and a tail boost that does not step at REFOK.

The limiter was then changed in two steps, each checked with the startup
bench on a 1 us ramp (extracted limiter and rectifier, schematic
reference). On the merged cells before the change the tt figure was
0.997 %.

1. Every metal3 trunk of the drawn limiter had run over the whole cell
   height. Each trunk now runs only between its own lowest and highest
   track, and the trunks were reordered so that VREF sits at the edge
   beside VSS and IBIAS between VSS and PBIAS, far from REFOK and VSENSE.
   IBIAS is then only drawn within the bias row, where VREF has no track.
   The tt error fell to 0.524 %, but ff_hot still gave 1.764 %, so the
   tail boost was the rest.
2. The boost switch MRS no longer takes its gate from REFOK. Its gate
   RAMP is charged by one MZ unit (50 nA, MCS and the switch MCW) into a
   gate capacitor of about 0.3 pF (MCC) once REFOK is high, and cleared by
   MCR while REFOK is low. RAMP rises near 0.2 V/us, so the boost current,
   and with it the tail, moves over about 2 us instead of at the edge. MRL
   still bounds the boost to about 1 uA, so the latch below cannot return.
   The figures are in the table.

.. list-table:: Startup and dip after the change, 1 us ramp and recovery
   :header-rows: 1

   * - Corner
     - refok_error_pct
     - settle_us
     - dip vref_error_pct
   * - tt
     - 0.500
     - 3.59
     - 0.025
   * - ss_cold
     - 0.274
     - 4.49
     - 0.116
   * - ff_hot
     - 0.555
     - 2.32
     - 0.354

The 100 us ramps give 0.06 to 0.42 % and the 100 us recovery under 0.04 %.
The ss_cold settling time is now read at the core's own settling rather
than at the REFOK edge.

Because the boost now comes in later, the clamp bench was rerun at tt with
10 pF and gave 1.767 V with PD low and high (1.770 V before). The loop
bench at 1 uA in the shunt gave at least 102 deg at tt and 137 deg at
ff_hot (10 and 100 pF), and 77 deg with the 100 kohm feed. The quiescent
current at tt is 1.271 uA (1.257 uA before). The wakeup bench gave PGOOD
at 6.18 us (tt) and 7.86 us (ss_cold, 7.75 us before), with VREC at the
PGOOD edge at 1.606 V and 1.723 V, so the ss_cold wake-up now has 0.14 us
of margin to 8 us.

PMOS row drawn over the shunt row's gate tracks
-----------------------------------------------

The boost ramp added two source and drain tracks (RAMP and RAMPS) under
the PMOS row of the limiter layout. With that row still 8 um above the
shunt row, its lowest tracks landed on the shunt row's gate tracks, and
``signoff run signoff/limiter.toml`` failed DRC (metal1 spacing near
60.7, 68.7 um) and LVS, with GATE and FLOOR shorted. The PMOS row now
sits 10 um above the shunt row.

Wake-up at ss_cold outruns the reference
----------------------------------------

The wakeup bench at ss_cold (``signoff sim wakeup --corner ss_cold``,
extracted rectifier and limiter) raises PGOOD at 7.75 us with VREC at
1.723 V, above the 1.65 V bound of the wake-up threshold row. VREC passes
the reference's 1.04 V headroom level at 2.7 us and 1.65 V at 4.0 us, and
the onset clamp then holds it near 1.72 V. In a scratch replay of that VREC
waveform the start-up kick ended at 3.5 us, the core current overshot by
20 % while VREC was still rising, VREF peaked 5.7 % high at 4.3 us, and the
REFOK timer (RT CT) took another 4.3 us. Two shorter timers were tried in
the replay:

1. RT of 240 um instead of 960 um. REFOK rose at 4.58 us with VREF 7.7 %
   high, and PGOOD at 4.87 us, still at VREC 1.72 V.
2. RT of 96 um. REFOK rose at 4.02 us (VREC 1.66 V) with VREF 6.6 % high,
   and PGOOD waited for the comparator enable until 4.87 us (VREC 1.72 V).

Neither brings PGOOD under 1.65 V, and both let PGOOD rise before VREF has
settled, so the timer was kept. The row needs REFOK by about 3.9 us at
ss_cold, 1.2 us after the headroom level, which the core cannot meet with
its settling time constant of about 0.8 us and its overshoot after the
kick. It needs a faster core without overshoot (about four times the
gm/C, paid in current or in matching area), a shorter comparator enable
delay, or an onset clamp that holds VREC under 1.65 V at ss_cold.

Onset clamp level and the hand-over at ff_hot
---------------------------------------------

The onset clamp was then lowered. Its level is the onset diode's
source-gate voltage plus the shunt's gate voltage, and at ss_cold the
L = 0.35 diode had a threshold of 1.03 V with 14 uA from the gate
pull-down (DC sweep of the limiter alone). Each try below edited a scratch
copy of the extracted netlists and ran the wakeup bench at the corner.

1. Pull-down MPD at L = 8 and W = 0.42 instead of L = 4 and W = 0.5. At
   ss_cold VREC held at 1.66 V, and PGOOD rose at 1.659 V and 8.89 us.
2. MPD at L = 16. The weaker pull-down no longer held the shunt gate against
   the Miller capacitors and the OTA while VREF was still near zero, so the
   shunt drew current at VREC 0.7 V and the reference only started at
   5.5 us at ss_cold.
3. Onset diode at L = 0.2 (MPD as drawn). At ss_cold PGOOD rose at
   1.596 V and 7.89 us, and at tt at 1.459 V and 6.26 us, but at ff_hot
   it came at 8.69 us. There the diode held VREC at 1.27 V, and once REFOK
   released it the OTA's tail of about 0.15 uA pulled the shunt gate down
   through the 2.5 pF Miller capacitor, so VREC climbed at 0.06 V/us.
4. Onset diode at L = 0.25 and the boost's shunt copy MR at W = 2 and
   L = 0.35. The ff_hot wake-up took 7.35 us, but at ss_cold PGOOD rose at
   1.651 V, 1 mV over.
5. As 3, with MR at W = 2 and L = 0.35, the boost ramp capacitor MCC at
   L = 2.5 instead of 8, and 1 pF from VREF to VSS. The extra capacitance
   slowed REFOK to 8.69 us at ss_cold and 8.51 us at ff_hot.
6. As 3, with MR at W = 4 and L = 0.35 (1/50 of the shunt current) and
   MCC at L = 2.5. This was drawn and extracted, and every wakeup row was
   met (PGOOD at 6.23, 7.88 and 7.41 us, VREC 1.458, 1.596 and 1.497 V at
   tt, ss_cold and ff_hot). The loop bench then gave no phase margin at
   100 uA at tt and ss_cold, because the loop gain no longer read as
   negative feedback at 10 Hz. A larger copy feeds the gate back into the
   tail, and scratch copies with MR at W = 2 and W = 1 (L = 0.35) failed
   the same way, while the drawn MR of W = 0.42 and L = 0.7 gave 87.3 deg.

The limiter now has the onset diode at L = 0.23 (two W = 4 devices in the
layout), the original MR, and MCC at L = 2.5, which brings the boost in
about 0.7 us after REFOK. With the diode at L = 0.23 and L = 0.24 the
scratch wakeup runs gave PGOOD at 1.633 V and 1.643 V at ss_cold, and
7.62 us and 7.37 us at ff_hot, so L = 0.23 leaves 17 mV and 0.38 us. After
DRC, LVS and extraction ``signoff sim wakeup`` gives PGOOD at 6.22 us and
VREC 1.504 V (tt), 7.86 us and 1.633 V (ss_cold), and 7.60 us and 1.484 V
(ff_hot), and the clamp bench at ss_cold now peaks at 1.793 V (1.882 V
before).

False operating points in the loop bench
----------------------------------------

Once the limiter and rectifier were simulated extracted, ``signoff sim
loop`` printed no phase margin for 8 of the 10 limiter_stability points at
tt, 2 at ss_cold and 6 at ff_hot, and for 8 to 9 of the 10 switch-open
points. Every ``op`` after the first failed Newton from the junction
guesses, and gmin stepping, source stepping or ngspice's default 10 us
transient op then landed on a different state at each feed. At tt one feed
near 118 uA gave VREC 1.733 V, 1.456 V and 1.638 V in three calls, and the
idle limiter current read 489 nA where a settled transient gives about
140 nA. The schematic run (``--schematic``, tt, 100 pF, 1 uA) failed in the
same way, so the extraction is not the cause. The inductor break made it
worse, because the AC analysis computed its own operating point with the
break opened.

Every operating point is now a 300 us power-up transient at the fixed feed
(``optran`` with Newton, gmin and source stepping off). A scratch run at tt
agreed to 0.4 % of the shunt current between 150 us and 300 us. The loop is
no longer opened for the AC. A 0 V probe source at the break is driven
first as a voltage and then as a current injection, and the two ratios are
combined as in Middlebrook's double injection. A scratch deck of a
one-pole transconductor loaded on both sides of the break gave 66.67 against
an exact 66.67 at DC, where the voltage ratio alone gave 100.5. At tt,
10 pF and 3 uA the new bench gives 92.4 deg against 91.8 deg from the one
old run that had converged.

Loop bench idle point stalled at ff_hot
---------------------------------------

With the idle feed at 1.35 V over the Norton resistance, the switch-open
points at ff_hot with 100 pF (``signoff sim loop --corner ff_hot``) gave no
figure. The power-up transient behind 100 kohm settled at VREC 0.99 V with
REFOK low, where the onset clamp drew 2.4 uA, and the idle check refused
it. Behind 15 kohm the same feed idles at 1.33 V. The idle feed now adds
1.5 uA for the macro's own current, so VREC idles near 1.35 V behind either
resistance, and the point gives 109 deg. Note that a field this weak holds
VREC below VRISE in either state, so the stall costs no power-good edge.

Clamp runs over their CPU budget after extraction
-------------------------------------------------

On the extracted rectifier and limiter a clamp run costs about 80 s of CPU
for each microsecond of RF. The schematic runs of the earlier cut, at 133 s
for a run of about 5 us, cost roughly a third of that. REFOK
rises 4.1 us after onset at tt and about 4.9 us at ss_cold, and the run
must go on for at least 0.75 us after it, so a run takes 430 to 475 s
(``signoff sim clamp`` at tt and ss_cold, four runs each) against the
3 minutes of the budget. Most of it (about 330 s at tt) lies before REFOK,
which the limiter does not set, so a faster hand-over alone can't bring the
run inside the budget. The hand-over itself is quick: the 20-cycle mean of
VREC moves by under 2 mV/us within about 1.2 us of REFOK at tt. The clamp
figure itself is met (1.768 V at tt, 1.882 V at ss_cold on 10 pF).

Tail boost latched the shunt on
-------------------------------

The tail boost copies the shunt current into the OTA tail through MR and
the MRD, MRT mirror, with no bound. A crossing run of the pce bench at
ff_cold (ff, 0 C, low resistance and capacitance) started with VREC held at
1.7 V and found a second operating point with GATE at 1.227 V, MIR at
1.234 V and TAIL at 1.383 V. MR then sank tens of microamps, the boost put
them into the tail, both input devices fell into triode (0.15 V across
them), and the OTA had no differential gain left to pull GATE down. The
shunt took about 10 mA and VREC fell from 1.7 V to 0.9 V within 10 ns, and
stayed there for the whole run. The loop bench's crossing runs gave no
figure for 30 of 60 points, mostly at ss_hot and ff_cold.

A boost four times stronger (MR at 1.68 um) was tried first, to shorten the
hand-over at ff_hot. In ``signoff sim clamp --corner ff_hot`` (10 pF, PD
low) the run ended at 5.5 us instead of 8.5 us (448 s of CPU against
640 s), but VREC settled at 1.660 V instead of 1.747 V, the same positive
feedback pulling the loop off its setpoint. It was dropped.

The boost now flows through MRL, a device at ten times MB's width and the
same length with its gate on IBIAS, so the boost can never exceed about
1 uA and the tail stays within what the input pair can carry. MR keeps its
size, so below 1 mA in the shunt the boost is as before.

Clamp step refused at ff_hot
----------------------------

``signoff sim clampstep --corner ff_hot`` gave no figure on either storage
capacitor, because REFOK fell after the step (REFOK share -0.0002 on 10 pF
and -0.0015 on 100 pF). A scratch copy of the 10 pF run with the reference's
internal nodes saved showed VREC rising from 1.45 V to 1.83 V within 60 ns of
the step, then the headroom comparator's output K2 falling from 1.5 V to
0.64 V by 150 ns, which raised NR, pulled REFOK low and emptied the timer.
The onset clamp then took over and held VREC near 1.6 V.

The rise of VREC is not the cause. The same copy shows VREF climbing from
0.603 V to 0.776 V in the 40 ns before the step and to 0.94 V by 120 ns,
while H, the headroom divider tap, stayed between 0.86 V and 0.91 V, so K2
fell once VREF passed H. The bench starts the reference from fixed initial
conditions (VN 0.391 V, VP 0.860 V, VREF 0.601 V) near the tt state. With
the reference's own settled state at 1.5 V in ff_hot (VN 0.349 V, VP
1.061 V), the start state gives the core about 0.2 V too much source-gate
voltage on its PMOS bank, and MPO drives VREF far above its band until VP
catches up. A scratch run of the macro with VREC held at 1.5 V by a source
and no RF, from the bench's initial conditions, drew VREF to 0.956 V and
dropped REFOK at 300 ns at ff_hot with no step at all.

The reference was then given time to settle with the same source, holding
1.5 V for 3 us and rising to 1.83 V in 20 ns. At ff_hot it started from its
settled state, and at tt and ss_cold from the bench's initial conditions.
REFOK stayed high at every corner. VREF rose by 73 mV at ff_hot (0.606 V to
0.679 V), 73 mV at tt (0.609 V to 0.682 V) and 76 mV at ss_cold (0.588 V,
still recovering from the start state, to 0.664 V), and H stayed about
0.2 V above it.
Two scratch copies of the clampstep runs at ff_hot with the reference's
settled values in place of the bench's (VN 0.349 V, VP 1.061 V, VPC
0.815 V, XO 1.025 V, VREF 0.606 V) gave a figure at last. VREC peaked at
1.812 V on both 10 pF and 100 pF, with a REFOK share of at least 0.980.
Two more copies kept the bench's initial conditions but moved the step to
6 us, so the macro settled at -6 dBm first. REFOK was high at the step,
with VREF at 0.607 V. VREC had
settled to 1.38 V (10 pF) and 1.37 V (100 pF) instead of the 1.5 V of the
start state, and it peaked at 1.677 V and 1.704 V after the step, with a
REFOK share of at least 0.978.

The reference was not changed, because it rides through the step and a
REFOK that falls while VREF is 50 % high is right. The bench must start
the reference from each corner's settled state, or let it settle at
-6 dBm before the step, before the row can give its ff_hot figure. At tt
the bench's start state is close enough (VREF peaks at 0.708 V, under H),
and ``signoff sim`` gives 1.864 V and 1.887 V at tt and 1.878 V and
1.873 V at ss_cold (10 pF and 100 pF).

Note that H lags VREC by several hundred nanoseconds, because the headroom
divider is 20 Mohm of xhigh_po with its own capacitance. After the 20 ns
step H took about 500 ns to reach 1.03 V of its final 1.056 V. This does no
harm on a rise, but it delays the headroom test on a fast dip.

Loop bench could not place 1 uA at ss_cold
------------------------------------------

With transient operating points the shunt current scatters by 0.1 to
0.3 uA from one feed to the next. The secant search then swung between
0.91 and 1.09 uA at ss_cold, 10 pF, 1 uA behind 100 kohm (``signoff sim
loop --corner ss_cold``), and the 5 % check refused the point. A plain step
by the current error toggled in the same way. The secant slope is now held
between 0.7 and 3 and the closest operating point is kept, which placed
1.022 uA and gave 88.9 deg at that point.

The whole sign-off run then stopped at the loaded point of the same corner
and capacitor (15 kohm), where five steps ended at 0.899 and 1.105 uA and
the point gave no figure. The scatter is the simulator's own tolerance. With
the default relative tolerance of 1e-3 the operating point resolves the
shunt current only to about 0.1 uA of a 120 uA feed. The bench now sets
``reltol`` to 1e-5, and the search placed 1.007 uA in two steps and gave
102.9 deg (``signoff sim loop --corner ss_cold --at cstore=10p --at
ishunt=1u``, extracted limiter, 53 s of CPU for the loaded point). The
switch-open point there gave 89.0 deg.

Clamp step from a start state of the wrong corner
-------------------------------------------------

The clampstep bench started the reference and limiter from ``.ic`` values
taken at tt. At ff_hot the reference settles at VP 1.061 V and VN 0.349 V,
so a start at VP 0.860 V drove VREF to about 0.95 V, K2 fell and REFOK
dropped, and the bench refused both runs. The bench now first runs 8 us with
the field off and VREC fed from a 125 uA source, and starts the RF run from
the reference and limiter voltages at the end of it. With that start every
corner gives a figure (``signoff sim clampstep`` at the three corners, with
the limiter's ramped boost): 1.942 and 1.952 V at tt (10 and 100 pF),
1.916 and 1.923 V at ss_cold, and 1.813 and 1.857 V at ff_hot. The tt figure
at 100 pF is 2 mV over the 1.95 V bound. The earlier tt figure of 1.886 V
came from a hand-set shunt gate of 0.354 V, above the floor where the gate
rests when VREC is under the limiter's level, so the loop then needed less
slew to catch the step.

That start still put VREC at 1.5 V while the reference and limiter came from
their state at 1.45 V. A scratch copy of the tt run with no step showed VREF
climbing from 0.602 V to 0.672 V in the first 300 ns. With VREC also started
from its settled value VREF stayed within 0.5 mV of 0.602 V, and with the
step moved to 2 us VREF was still 14 mV high when the field stepped. The
70 mV came from the start state, not from the field, because a 10 kohm and
2 pF filter on the reference's supply left it unchanged. It raised the
limiter's level by about 0.2 V during the step. The bench now starts VREC
from its settled value as well, and ``signoff sim clampstep`` at the three
corners gives 1.887 V at tt (10 and 100 pF), 1.865 V at ss_cold and
1.766 V at ff_hot (extracted rectifier and limiter). With the lower onset
clamp described above, the same runs give 1.887 V, 1.864 V and 1.674 V.

A 1 pF capacitor from VREF to VSS was tried first, before the start state
was found to be the cause. It lowered the old tt figure from 1.952 V to
1.931 V, but the reference then took 13.6 us to settle after a 1 us ramp at
ss_cold, with VREF 4.7 % off when REFOK rose, so it was not kept.

Slower hand-over at ff_hot after the lower onset clamp
------------------------------------------------------

With the onset diode at L = 0.23, ``signoff sim clamp --corner ff_hot``
refused two of its four runs (PD low, 10 and 100 pF), because VREC was still
rising at 1.06 and 1.04 mV/us when the bench's count of steps ended the run
10 us after REFOK. At 0 dBm the clamp now holds VREC lower before REFOK, and
the loop then lifts it at the OTA's slew, so VREC crept from 1.748 to
1.749 V over the last 0.75 us with a slope that fell by about a sixth every
0.25 us. The two runs with PD high ended just under 1 mV/us and gave 1.754 V
and 1.750 V. The bench now allows 15 us past REFOK and runs to 20 us at
most, and all four ff_hot runs then give 1.750 to 1.754 V, ending 13.1 to
13.5 us after onset (extracted rectifier and limiter). On the 8-core machine
with every core busy, a clamp run at tt now takes 1090 to 1130 s and one at
ss_cold 500 to 520 s (427 s and 442 s of CPU before), because the climb from
the lower onset level is slow.

The loop bench's power-up behind 100 kohm with 100 pF also stalled at
ff_hot, at VREC 1.003 V with REFOK low, so the five switch-open points
with 100 pF gave no figure. The bench's idle feed carried 1.5 uA for the
macro's own current, and the lower onset clamp already draws 3.6 uA at
1.0 V at ff_hot, under the reference's 1.04 V headroom level. The idle feed
now carries 5 uA, and the five points give 89.4 to 98.9 deg (``signoff sim
loop --corner ff_hot --at cstore=100p --at rout=100k``, extracted limiter).
Note that the
same stall would hold a macro whose field delivers only about 15 uA at
ff_hot, which is far below the -6 dBm of the specification.

Reference slow to settle after the start-up kick
------------------------------------------------

Every RF run spent most of its time waiting for REFOK, and REFOK was a
timer of about 3.5 us from the end of the kick, sized for the worst
settling. A scratch copy of the wakeup bench at -6 dBm with the reference's
nodes saved showed three different starts (extracted rectifier and limiter):

- At tt the kick ended at 2.76 us and VREF was within 1 % 1.1 us later,
  but REFOK waited until 6.24 us.
- At ss_cold the kick ended at 3.61 us with VN already 26 mV above its
  final value, because MD ends the kick from VREF and VREF lags the core.
  VREF peaked 8.1 % high and took another 3.2 us to settle.
- At ff_hot the kick ended with VREF at 0.38 V and the core at about a
  sixth of its final current. VREF came up from below with a time constant
  near 1 us, and REFOK rose at 4.94 us with VREF 2.6 % low.

The slow part is the core itself. At tt VN carries 0.78 pF (0.57 pF of it
the MB bank) against 2.2 uS, and VP 0.37 pF against 0.97 uS, because the
W 1 L 10 PMOS units sat in moderate inversion (gm/Id of 11 /V). With a
positive loop gain of 0.33 the slow mode of the two nodes is about 0.86 us.
VREF adds its own 0.34 us (1.7 Mohm and about 0.2 pF, half of which is the
power-good kickback capacitor).

The tries below were scratch runs at the three corners, each on two cases:
the wakeup VREC replayed from the run above and held after REFOK, and the
startup bench's 1 us ramp. The figure is the time from the end of the kick
until VREF stays within 1 %.

1. Twice the branch current (RC of 50 um) with the mirror outputs halved,
   so that every bias current stays as it was. ss_cold went from 3.2 to
   2.2 us and ff_hot from 3.4 to 1.6 us, but tt from 1.1 to 1.6 us, and
   VREF rose by 2.2 %.
2. PMOS units at W 2 L 5, same area, alone. ss_cold gave 2.7 us and ff_hot
   3.4 us.
3. Both together. The figure was 0.8 to 1.4 us at every corner and case.
4. As 3 with the power-good kickback capacitor at 3.5 by 3.5 um or 2 by
   2 um. VREF then tripped MD sooner, the kick ended earlier and the core
   came up from below, so REFOK rose with VREF 1.8 % (hold) to 6.8 % low at
   ff_hot. Not kept.
5. As 3 with MS turned into a diode from SU into VN, so the kick no longer
   pulls VP. The core started only 5 to 7 us after onset. Not kept.
6. As 3 with MD twice as wide (on the first core). The kick's end moved by
   under 0.05 us, because MD's current rises tenfold for about 90 mV of
   VREF. Not kept.
7. As 3 without MSC, the device that grounded VPC during the kick. When the
   kick ended, VPC and XO had jumped by about 0.5 V, and VREF's charge went
   into XO first. The ff_hot figure fell from 1.4 to 0.9 us.

With 3 and 7, MS at W 0.5 L 2, RC of 52.5 um (VREF back within 0.2 % of
its old value at every corner) and RT cut from 960 to 520 um, ``signoff
sim wakeup`` raised PGOOD at 4.94 us (tt), 6.27 us (ss_cold) and 6.61 us
(ff_hot). ``signoff sim startup`` then missed the 100 us ramp at ff_hot:
VREF was 1.09 % off when REFOK rose. At L 5 the core mirror's output
conductance doubled, and MPA, whose drain sits at VN, moved VREF by 1.1 %
between VREC of 1.05 V and 1.75 V (0.5 % before). REFOK rises near 1.06 V
on the slow ramp, and at ff_hot the limiter takes VREC to 1.75 V.

8. A PMOS cascode on MPA gated from VPC brought the change back to 0.47 %.
   Without MSC the cascode blocked MPA until MCS pulled VPC down, and on
   the 1.1 V ramp at ss_cold the kick only ended at 6.0 us, past the 5 us
   settling row. With MSC at L 1 the jump of VPC returned and REFOK rose
   with VREF 1.3 % (hold) and 2.3 % (1 us ramp) low at ff_hot, and with
   MSC at L 5 or L 20 the ss_cold start was slower still. Not kept.
9. PMOS units at W 1.43 L 7 and W 1.67 L 6. L 7 gave 0.72 % over the same
   span, but VREF overshot by 5.7 % on the 1 us ramp at ff_hot and was
   1.28 % high at REFOK. L 6 gave 0.87 %, and 0.83 % on a scratch copy of
   the 100 us ramp at ff_hot, with every other case under 0.4 %.
10. CK at 3 by 3 um and 2 by 2 um, to soften the kick on fast ramps. The
    kick then ended later at ss_cold and earlier at ff_hot, and REFOK rose
    with VREF 1.0 % and 5.4 % low at ff_hot. CK stays at 4 by 4 um.

The reference then had 9 at L 6, 3 and 7, MS at W 0.5 L 2 and RT at
570 um, because at ff_hot, where RT CT is shortest, the 1 us ramp still
leaves VREF 1 % high about 1.4 us after the kick.

Threshold mismatch after the faster core
----------------------------------------

With that reference, ``signoff sim threshold`` missed two mismatch rows.
At tt the falling threshold at 3 sigma was 1.1992 V against 1.2 V (1.2099 V
before), and at ss_cold 10 of the 30 samples gave no PGOOD edge at all.
In a rerun of ss_cold sample 6 with the reference's nodes saved, REFOK
never rose: VT (0.77 VREF) sat at 0.443 V against VN at 0.445 V, so Q2
stayed low. Twice the current in each MA unit lifts VN by about 23 mV at
0 C, which took about half of Q2's margin of some 40 mV.

1. Four output units and RA, RB halved, so that MPO has 40 um2 against
   MPB's 20 um2 as before, with two more MG units. The tt falling
   threshold at 3 sigma was 1.196 V and one ss_cold sample still gave no
   edge. Not kept.
2. RC as two 105 um devices in parallel instead of one of 52.5 um, which
   gives it twice the area of the first cut's RC, and VT at 0.8 VREF. The
   tt figure was 1.19996 V, and ss_cold sample 30 gave no edge. A
   scratch rerun of that sample with more nodes saved did give both edges,
   with VT only 18 mV above VN, so the sample sits on Q2's offset.
3. As 2 with VT at 0.84 VREF and RC of two 104 um devices, which lifts
   VREF by about 0.25 %. Every sample gave a figure, and every threshold
   row was met at the three corners (the falling threshold at 3 sigma is
   1.2064 V at tt and 1.2029 V at ss_cold, the rising one 1.633 V at
   ss_cold).

With 3, the VREF error when REFOK rises on the 100 us ramp at ff_hot is
0.93 % against 1 %, because Q2 now passes sooner and REFOK rises at a
lower VREC, where the L 6 mirror leaves VREF further from its value at
1.75 V.

Wake-up and clamp benches on the faster reference
-------------------------------------------------

On the reference as committed, ``signoff sim wakeup`` raises PGOOD at
5.13 us (tt), 6.50 us (ss_cold) and 6.70 us (ff_hot), against 6.22, 7.86
and 7.60 us before, and every wakeup row is met. The aim of 5 us at every
corner (design review R12) is still missed at ss_cold and ff_hot, for
reasons outside the reference's settling. At ss_cold VREC gives the core
its headroom only near 3 us, and the kick ends at about 4.0 us. At ff_hot
the onset clamp holds VREC at 1.32 V, under VRISE, and PGOOD waits for the
limiter to lift VREC at the OTA's slew, about 2.7 us after REFOK.

The clampstep bench, which belongs to the limiter, was run once on the new
reference as a check. It meets its row at every corner (1.881 V at tt,
1.862 V at ss_cold and 1.915 V at ff_hot, extracted rectifier and
limiter), but at ff_hot the peak rose from 1.674 V. In a scratch copy of the
ff_hot run on 10 pF, VREF jumped from 0.606 V to 0.678 V within 40 ns of
the 20 ns step of VREC from 1.43 V to 1.80 V, which lifts the limiter's
setpoint while the step lasts. The same scratch deck with the earlier
reference gave 1.668 V, and VREF jumped there too (0.605 V to 0.649 V on a
step to 1.65 V). The larger difference is the shunt gate at the step: it
sat at 0.408 V after the bench's 8 us settling with the earlier reference
and at 0.201 V with the new one, because REFOK now rises sooner in that
settling and the gate has come further down from the onset-clamp level
towards the floor. With the earlier reference and the settling lengthened
from 8 us to 30 us, the same scratch deck gave 1.919 V, so the earlier
ff_hot figure of 1.674 V relied on a gate that had not settled, and the
clamp step at ff_hot has about 35 mV of margin whichever reference is used.
The path of the VREF jump was not traced.

The clamp bench at ss_cold gives 1.792 V on 10 pF and 1.787 V on 100 pF
(``signoff sim clamp --corner ss_cold``), against 1.793 V before. Its runs
now end 4.2 to 4.4 us after onset and take about 384 s of CPU each, still
over the 3 minute budget. The clamp bench was not rerun at tt and ff_hot.

Slow hand-over from the onset clamp to the loop
-----------------------------------------------

After REFOK the onset clamp lets go of the shunt gate, and the loop must lift
VREC from the onset level to its own. The shunt carries milliamps at 0 dBm,
so GATE hardly moves and VREC rises as a Miller integrator at the OTA's
output current into CM1 and CM2. With the input pair in weak inversion the
approach has a time constant of CM 2 n Ut / (beta I_tail), about 2.9 us at
tt with the 180 nA that the tail carried. In a scratch copy of the clamp
deck (tt, 10 pF, PD low, 100 ps step cap, extracted rectifier and limiter)
REFOK rose at 4.15 us with the 20-cycle mean of VREC at 1.657 V, and the
mean still rose at 8 mV/us 4.6 us later (287 s of CPU for 9 us of RF). The
clamp bench waits for the mean to move by under 1 mV/us, so a clamp run at
tt lasted 13.1 us of RF.

The scratch runs below swapped a modified limiter netlist into that deck,
with the rectifier still extracted. A limiter-alone loop deck (ideal VREF
and IBIAS, the loop bench's ten points at each corner) screened each change
in seconds first.

1. A longer boost window with a fixed current. A 1.4 uA source from PBIAS was
   added to the tail from the REFOK edge until RAMP turned it off, with the
   mirror at W = 8 and L = 2. VREC reached 1.720 V 1.25 us after REFOK, but the
   window ended there and the last 20 mV crept at the plain tail's rate
   (8 mV/us at 2 us). With a window three times longer and 2.8 uA the mean
   went flat 3.0 us after REFOK and then rose again at 4 mV/us once the window
   closed, because the boosted loop settles about 10 mV lower. The boost
   also stepped the tail at the REFOK edge, which drove VREF 9 % off at the
   REFOK edge in a scratch startup run at ff_hot (1 us ramp). It was dropped.
2. A larger shunt copy, bounded by MRL. MR at three and ten times its width,
   with MRL doubled to about 3 uA, gave a boost of 2 to 3 uA at 0 dBm, but
   the limiter-alone deck then read no negative feedback at 10 Hz at 1 to
   10 uA behind 100 kohm and at 100 uA behind 15 kohm. A DC sweep showed the
   cause. With the inputs held, 1 uA more in the tail moved the regulated
   VREC by -18 mV, because M2's drain headroom grows with TAIL while M1's
   stays near MIR, and a wider mirror only cut this to -5 to -8 mV. A
   GATE-driven boost is therefore local positive feedback at GATE, which the
   OTA's small output conductance cannot hold.
3. The same copy with MRK, a W = 2, L = 20 PMOS that sends about 5 % of the
   boost into MIR, so that a larger tail pulls GATE down a little. The
   regulated VREC then rises with the shunt current by 5 to 15 mV from 10 uA
   to 1 mA, and the limiter-alone deck gives a phase margin at every point of
   every corner. With the mirror at W = 16 and L = 4 the tail stepped faster
   than MIR could follow, GATE was kicked up, and the mean dipped by 12 mV/us
   1 us after REFOK, where the clamp bench would have stopped. With the mirror
   at W = 8 and L = 2 the rise is monotonic.
4. The copy of step 3 at ten times MR's old width, with the input pair at
   W = 8. In the scratch clamp deck (schematic limiter, extracted rectifier)
   the mean settled 2.25 us after REFOK at tt and 2.75 us at ff_hot (VREC
   1.756 V and 1.771 V), against 13 us before. After extraction ``signoff sim
   clamp`` at tt (10 pF, PD low, 100 ps cap) ended 3.25 us after REFOK at
   1.7545 V for 277 s of CPU, because the extracted RAMP lets the boost in
   about 1.2 us after REFOK. The loop bench gave 81.4 deg (limiter_stability)
   and 75.6 deg (switch open) at tt, and 81.6 to 106 deg at the twelve
   ss_cold and ten ff_hot points that ran, the wakeup bench gave PGOOD at
   6.64 us and 1.506 V (ff_hot) and 7.78 us and 1.633 V (ss_cold), and the
   quiescent current at tt stayed at 1.270 uA. But the startup bench on a
   1 us ramp settled in 5.04 us at tt against 5 us (3.11 us before), and the
   dip bench's VREF error at ff_hot grew from 0.22 % to 0.85 %. With no field
   the onset clamp still holds the shunt gate up when RAMP lets the boost in,
   1.5 us after REFOK, so a large copy steps the tail by several hundred nA
   and kicks VREF 1.1 % high through the input pair. Scratch builds showed
   that the pair width, MRK, the MRD and MRT size and the MRL limit do not
   change this, and that MR alone does (W = 0.42: 3.17 us and 0.30 %; W = 1.68:
   4.97 us and 0.55 %; a slower lvt boost switch MRS at L = 8: 5.27 us).

The limiter now keeps steps 3 and 4 with MR at twice its old width
(W = 0.84, L = 0.7). The startup bench then settles in 3.17 us (tt), 3.55 us
(ss_cold) and 3.64 us (ff_hot) on a 1 us ramp, the dip bench's VREF error is
at most 0.45 % (ff_hot), and ``signoff sim clamp`` (10 pF, PD low, 100 ps
cap, extracted rectifier and limiter) ends 7.0 us after REFOK at tt
(1.7601 V, 402 s of CPU) and 6.3 us after REFOK at ff_hot (1.7801 V, 348 s),
against about 9 and 10 us before. The loop bench gives at least 84.0 deg
(limiter_stability) and 76.4 deg (switch open) at every corner. The
wakeup bench gives PGOOD at 6.19 us (tt), 7.81 us (ss_cold, VREC 1.633 V)
and 7.13 us (ff_hot). At ss_cold the clamp run still ends 0.75 us after
REFOK, because VREC falls from the onset level (1.7905 V on 10 pF). The boost
comes in after that, and in a scratch run with the ten-times copy (schematic
limiter) its VREF kick lifted the mean again by about 8 mV, to 1.780 V,
under the onset peak. This was not rerun with the final copy. The clamp
runs above are still over the 3 minutes of the budget. A faster hand-over needs a boost that does not kick VREF, for
example one that waits for the shunt gate to leave the onset level, or a
reference whose output holds against the input pair's gate charge.

Clamp and wakeup runs over their CPU budget
-------------------------------------------

A clamp run at tt (10 pF, PD low) took 1012 s of CPU on one core
(``signoff sim clamp --corner tt -j 1``, extracted rectifier and limiter).
REFOK rose 4.2 us after onset, and the loop then lifted the 20-cycle mean of
VREC from 1.656 V to 1.741 V over the next 9 us. The shunt gate hardly moves
during that climb, because the shunt still carries milliamps, so VREC rises
as a Miller integrator at the OTA's net output current into CM1 and CM2.
With the input pair in weak inversion the approach is exponential, with a
time constant of about C_M 2 n U_T / (beta I_tail), or 2.4 to 2.9 us.

A scratch copy of the same deck, run for its first 0.2 us, spent 11.9 s of
CPU, 73 % of it loading the matrix. With every res_xhigh_po replaced by a
linear resistor, which was done for this profile only, it took 6.5 s. The
macro has 46 of these resistors, and 35 of them are the limiter divider's
equal units, which its 23 to 12 ratio needs. KLU in place of the default
solver saved 5 % over 1 us, and Gear integration cost 50 % more.

Three changes were made against the budget, and the run is still over it.

1. The bench's step cap was raised from 30 ps to 100 ps. The tt run then
   gave a peak of 1.7457 V against 1.7447 V and 0.60 dBm delivered against
   0.72 dBm, for 499 s of CPU.
2. The limiter's tail boost was made larger, as the entry "Slow hand-over
   from the onset clamp to the loop" describes.
   The loop then settled about 6.5 us after REFOK instead of 9 us.
3. The reference was made faster, as the entry "Reference slow to settle
   after the start-up kick" describes, so REFOK rises at 2.7 us at tt
   instead of 4.2 us.

With all three, the tt run (10 pF, PD low) ends 10 us after onset and takes
418 s of CPU (``signoff sim clamp --corner tt -j 1``, beside other runs), and
a wakeup run at ss_cold takes 285 s. The run at tt is still set by the
loop's climb after REFOK (7.2 us). A boost that does not step VREF, so that
the ten-times shunt copy becomes usable, has not been tried.

Falling threshold under 1.2 V at 3 sigma
----------------------------------------

The whole sign-off run on the faster reference and the larger tail boost
gave 1.1959 V for the falling threshold at 3 sigma at ss_cold (30 samples),
against at least 1.2 V. The same row had given 1.2029 V with the faster
reference alone. The limiter's new devices change the order of the mismatch
draws, so the 30 samples were a different draw, and a margin of 3 mV was
within the scatter of a 30-sample sigma. The nominal VFALL was 1.324 V
(tt) against a 3-sigma spread of about 125 mV, which the faster core's
smaller PMOS units had widened.

The divider's hysteresis step RDM is now 70 um (was 100) and the top leg
RDT 1780 um (was 1750), so VRISE keeps its ratio of 2.42 VREF and VFALL
rises to 2.30 VREF. CM and CF were scaled with their legs. ``signoff sim
threshold`` then gives 1.2233 V at 3 sigma at ss_cold and 1.2267 V at tt,
with the hysteresis at 116 mV (111 mV at 3 sigma, ff_hot) and the rising
threshold at 3 sigma unchanged at 1.612 V. A step of 85 um was tried first
and gave 1.2093 V.

PGOOD duty-cycles in a weak field
---------------------------------

With the field just too weak for the sensor, VREC reaches VRISE with the
switch open, the sensor's 2.7 uA then pulls it down through the rectifier's
output resistance of about 100 kohm, and PGOOD falls at VFALL. The weakfeed
bench sweeps the open-circuit level of a Norton feed behind 100 kohm from
1.45 to 2.05 V at 2 mV/us (100 pF, sensor load, RF idle). With the divider
of 1300, 70 and 1780 um, PGOOD rose and fell again over this span of the
open-circuit level (``signoff sim weakfeed``, extracted rectifier and
limiter, schematic power-good cell):

========  ==================  ======
Corner    Open-circuit level  Width
========  ==================  ======
tt        1.625 to 1.767 V    142 mV
ss_cold   1.608 to 1.758 V    151 mV
ff_hot    1.707 to 1.843 V    135 mV
========  ==================  ======

Removing the band needs a hysteresis of about 0.27 V, which the 3-sigma
rows do not allow. On the limiter as it then was, VRISE at 3 sigma was
1.612 V against at most 1.65 V and VFALL 1.223 V against at least 1.2 V,
both at ss_cold. The step RDM was widened to 98 um with the top leg RDT at
1796 um, and CM and CF scaled with their legs. ``signoff sim threshold``
at the three corners with 30 samples gave VRISE at 3 sigma of 1.636 V and
VFALL at 3 sigma of 1.214 V (ss_cold), a hysteresis of 147 to 160 mV, and
the band narrowed to 102 mV at tt (1.645 to 1.747 V), 106 mV at ss_cold
and 98 mV at ff_hot.

Once the repaired limiter was merged, its new devices changed the order of
the mismatch draws, and the same run gave VRISE at 3 sigma of 1.6545 V at
ss_cold, over the limit, with VFALL at 1.2053 V. On that draw the first
divider (RDM 70 um, RDT 1780 um) sits near the middle of the window, about
15 mV inside each row, so the divider went back to it and the hysteresis
to about 116 mV. The band is therefore as wide as before, and the figures
of the final design are in the pending list. A wider step needs a tighter
VREF spread, which is set by the reference's PMOS mirrors (see the
threshold mismatch budget in the design review), and that was not
attempted.

PGOOD pulse on a slow crossing of VRISE
---------------------------------------

The first weakfeed runs on the wider divider showed PGOOD rising, dipping
and rising again within 25 ns where VREC crossed VRISE at a fraction of a
millivolt a microsecond (tt). A 2 ns step cap and a run with Gear
integration gave the same dip, to 0.32 V for about 5 ns, so it is the
circuit's. PGN drove the rising tap switch MSB and PGOOD the falling tap
switch MSA, so MSB opened one gate before MSA closed, and the charge of MSB
turning off pulled the comparator input back under VREF while its overdrive
was still a few microvolts. MSB now takes its gate from PGOOD through an
inverter (MTP, MTN), so the falling tap is connected before the rising one
is released, and on a falling edge the input floats at the falling tap
while it moves the way of the decision. The weakfeed bench at the three
corners shows no such pulse since, and the threshold figures moved by at
most 1.5 mV.

A 20 ns step cap also gave a false pulse of its own in a scratch run of the
same bench that 10, 5 and 2 ns caps did not, so the bench caps its step at
10 ns.

Rectifier model equations that did not fit
------------------------------------------

The first rectifier module took Voc(A) as a line above a softplus onset,
Rout(A) as a power law and the input power as I_f (VREC + V_loss(A)). At tt
its worst fit point was 90 points of PCE and 1.4 V off in the fit's own
equations, and with the input power drawn at a pump voltage linear in A it
was still 28 points and 167 mV off (``python3 -m ilmrect.model`` on the tt
header and cells, fitted module run at the fit points). Two things in the transistor points disagree with those equations.
At each held VREC, sqrt(I) is linear in A with one slope for every level
(about 31 sqrt(uA) per volt at tt), so the bridges follow a square law above
an onset that rises with VREC. And input power over output current hardly
moves with VREC at fixed A (a linear fit gives it -0.94 V per volt of
VREC), so the loss voltage is not a function of A alone. The module now
takes I_f = K u^2, with u the swing above an onset quadratic in VREC, and
draws each unit of output charge at a pump voltage linear in A. The same tt
points then gave at most 2.5 points and 30 mV in the run, before the fit's
run-based correction.

Quadrature from ddt rang under trapezoidal integration
------------------------------------------------------

The fitted module stopped the fit-point deck at tt with "timestep too
small" within the first RF cycle. A run of one point (0.215 V
source amplitude, 0.5 V held, tt card) showed why: the node that held
v'/w, set through ``ddt``, alternated by about 2.4 V from one step to the
next while the pins swung 0.19 V, so A read 1.18 V and the pins rang up.
Taking the capacitance as a charge and the input conductance from a
cycle-averaged amplitude did not cure it. The quadrature is now a leaky
integral of v, scaled by w, whose phase and gain error is added back to
first order, and the deck runs at every corner.

Rectifier fit point not settled
-------------------------------

With 80 RF cycles the weakest fit point (0.215 V, VREC 0.5 V) moved by
+1.58 % of its current between its last two windows at ss_cold and by
-1.35 % at ff_hot (``signoff sim model``), so the command failed at both
corners. The ``.ic`` values of the stage nodes are tt cycle means, and the
coupling capacitors of that weak drive charge slowly through the bridges.
The deck now runs 120 cycles, and every point settles at the three corners.

Model reads the swing low at the 30 ps step
-------------------------------------------

The fitted module's currents at the fit points ran 0.8 to 1.2 % below the
fit's own equations at the same measured pin amplitude, and 0.1 % below
with a 10 ps step (scratch rerun of the tt fit-point deck). The trapezoidal
integral that gives the quadrature reads A low by about (w h)^2 / 24, and
the square law turns that into about 1 % of current. The phasor solution of
the source also missed the runs' pin amplitude by up to 1 %. Together they
left the worst tt fit point 30 mV off in the run where the fit's own
equations gave 3 mV.
The fit now takes the step's error into its equations, and corrects each
point's source gain from runs of the fitted module, three times. The tt run
then gives 8.0 mV.

Model's reverse leakage at RF off
---------------------------------

With its reverse leakage a function of VREC alone, the fit at tt put 1 uA at
1.5 V into it, the bound of the search, to explain the current lost at
1.8 V with the carrier on. With the carrier off that current would have
stayed, against 0.6 nA for the transistor rectifier in the idle run of the
block fit and about 1.5 uA for the whole macro. The leakage now fades with
the carrier below 0.3 V of swing, because the bridges conduct from VREC only
while the carrier swings them through their switching points, and the
start-up test checks that it is under 2 % of its fitted value with RF off.

Model PCE curve missed its delivered power under the limiter
------------------------------------------------------------

At -3 dBm the model's curve point ended at -3.92 dBm with 20 % of the load
current still in the storage capacitor (``signoff sim model --corner tt``).
The first trial was held by the limiter near 1.78 V, so the pce deck's
secant started the second trial at 2.0 V, and the limiter model pulled VREC
down to 0.71 V, from where it recovered over hundreds of cycles. The curve
points now start the second trial at 1.75 V at most, and a point that
misses its power or has not settled is run again from its own second trial,
up to three times. The comparison point keeps the bench's two trials.

Fit residual over 20 mV at ss_cold
----------------------------------

With two passes of the run-based correction the worst fit point at ss_cold
was 20.3 mV (0.215 V, VREC 1.5 V) against at most 20 mV, and the model's
PCE at the comparison point was 2.21 points under the transistors'
(``signoff sim model --corner ss_cold``). The closed-loop fit had settled in
a valley where the module's pin amplitude runs about 1.4 % above the
transistors' near the comparison point, and the efficiency falls with A. A
third pass gave 19.7 mV, and starting the closed-loop search from three
values of the knee and keeping the best gives 9.0 mV and 0.36 points.

Model limiter stuck with its shunt on before the bias
-----------------------------------------------------

The first Norton-fed wake-up of the model at tt held VREC at 0.734 V for the
whole 30 us. The model's shunt gate followed VREC through the Miller
capacitance (a ratio of 0.9), and nothing pulled it down before the
reference biased the OTA, so the shunt took most of the 140 uA feed. The
cell has a pull-down on the gate, driven from the complement of REFOK, which
gets drive above about 0.6 V. The limiter module now has that pull-down. Its
current comes from the REFOK-low points and its turn-on level from a ramp of
the limiter alone (run ``pulldown``). The run that showed it was the block
fit and the wake-ups of the model command, run at tt under the kit header
and cells that ``signoff sim ... pgstart`` writes.

Shunt law read through the onset clamp's current
------------------------------------------------

The first shunt-law fit took all nine limiter points and had a worst
residual of -25.6 % at tt. Before REFOK the onset clamp's diode and the gate
pull-down carry 2 to 9 uA on top of the shunt current, so the REFOK-low
points read high. The law is now fitted on the REFOK-high points alone
(worst residual under 0.5 % at the three corners), and the extra current of
the REFOK-low points sets the pull-down.

Limiter knee point not settled
------------------------------

The REFOK-high staircase first held every level for 45 us. At tt the knee
level (24 uA of feed, 5.2 uA in the shunt) still moved by 1.9 mV between
its last two 5 us windows, so the fit stopped. At that level the loop
climbs from the onset level with almost no boost, on the tail current
alone, with a time constant near 8 us. The knee level now comes first and
holds 90 us, and the other levels hold 30 us.

Limiter boost as a plain lag
----------------------------

With the boost written as a first-order lag of a share of the shunt
current, the fitted lag stopped at the top of its range (5 us), and the
Norton-fed wake-up of the model at ff_hot came 0.76 us after the
transistors'. The OTA current read from the 0 dBm REFOK step shows the
shunt copy switching in 0.5 to 1 us after REFOK and then staying near
0.48 uA, which is a delayed switch-in and not a lag. The boost is now
enabled by a lagged REFOK through a smooth threshold, and the difference at
ff_hot fell to 0.46 us (0.51 us in a later fresh run).

Climb fit read the clamp's balance as OTA current
-------------------------------------------------

The climb fit first took the OTA current from 1 us before each REFOK step.
There the onset clamp and the pull-down balance the OTA, so the gate's net
current is zero while the OTA alone would sink its tail, and the step
itself couples a spike into the gate through REFOK's wiring (12 fF from
REFOK to the gate in the extracted limiter). Both pulled the fitted tail
down and the boost's delay up (1.9 us at ff_hot). The fit now starts
0.15 us after the step. Left free, the OTA's input range then ran to 1.9 V,
which would make the OTA linear and unbounded outside the fitted steps, so
it is held between 0.03 and 0.3 V. It ends at 0.3 V at the three corners,
because the cell's OTA current stays nearly proportional to its input up
to 150 mV once the boost is in. The Norton-fed wake-up of the model then
came within 0.04 us of the transistors at ff_hot (was 0.51 us), and within
0.11 and 0.20 us at tt and ss_cold.

Block runs too short for the planted fault
------------------------------------------

The first fit on the reference with its timer capacitor three times too
large stopped at tt, because the first REFOK-low level (40 uA) still moved
by 3.3 mV between its last windows after 12 us. The reference's own REFOK
rises about 4 us later than before and ends its start-up boost, which
shifts the limiter's bias, and a command that fails does not catch the
fault. The first level now holds 30 us, the REFOK steps drive the limiter's
REFOK from VREC at 20 us instead of passing the reference's REFOK at 10 us,
the power-good triangle starts at 14 us and the wake-up-shaped ramp runs
for 25 us. The faulty circuit then gives a model wake-up of 9.0 us (tt),
11.3 us (ss_cold) and 9.7 us (ff_hot) in the final fit (9.1, 11.3 and
9.7 us).

Model fits that stay coarse
---------------------------

Two fits are left with large residuals. The four PGOOD edges of the
two-speed triangle leave 7 to 14 mV against one VRISE, one VFALL and one
delay, so the comparator's delay is not the same at 25 and 250 mV/us. The
reference's VREF stays near zero on the wake-up-shaped ramp until VREC is
near 1.3 V, then overshoots by 3 %, and a first-order lag from the headroom
level misses it by 23 to 42 mV rms. The Norton-fed wake-ups still agree to
within 0.51 us, because REFOK, the onset level and the climb set the
wake-up, and VREF has settled before REFOK rises. The climb fit leaves 5 to
9 % of the greatest OTA current, most of it in the first microsecond after
REFOK.

Model gate held under VREC by its own bound
-------------------------------------------

The limiter module first bounded its shunt gate to 50 mV under VREC and to
the idle gate level from below, at every VREC. At power-up the upper bound
caught the gate that the Miller capacitance lifts with VREC and drained it,
and at VREC near zero the two bounds crossed and drove the gate from
nothing. The upper bound is now VREC itself, and the floor follows VREC/2
down where the OTA's output devices have no supply. The Norton-fed wake-up
of the model then came within 0.03 us (tt), 0.05 us (ss_cold) and 0.09 us
(ff_hot) of the transistors, and the model's wake-up from a -6 dBm onset
became 5.15, 6.43 and 6.76 us, against 5.10 us (tt) and 6.44 us (ss_cold)
for the wakeup bench on the transistors.

Pull-down written as a current source
-------------------------------------

The model's pre-REFOK pull-down was first a current source with a fixed
50 mV knee. It was tried on a revised limiter, whose pull-down is a wide lvt
device with 50 kohm in its drain, extracted from its own layout in a scratch
copy of the project: the pull-down fit missed the gate on its ramp
by 46 mV (tt) and 75 mV (ff_hot), and the Norton-fed wake-up of the model came
0.52 us after the transistors at ff_hot. The knee is now fitted between
20 mV (a current source) and 2 V (a resistor). The fit took 0.39 to 0.51 V
on the revised limiter, where the wake-ups then agreed to within -0.01,
0.05 and 0.30 us (tt, ss_cold, ff_hot), and 2 V at tt and ff_hot and 20 mV
at ss_cold on the committed one, where they agreed to within -0.04, -0.06
and -0.00 us. The model's wake-up from a -6 dBm onset on the committed
limiter is 5.18, 6.42 and 6.71 us.

Model wake-up depends on the step cap
-------------------------------------

The rectifier module reads the swing low by about (w h)^2 / 24 at a step h,
and its fit assumes h = 30 ps. The model's RF wake-up run (``rf_model`` of
``signoff sim signoff/ilmrect.toml model --corner tt``) caps the step at
1 ns, where ngspice took a median step of 134 ps, and PGOOD rose at
5.156 us. The same deck with a 30 ps cap gave 4.910 us, for 3.2 s of CPU.
The wake-up run now caps its step at 30 ps (next entry but one).

Field step kicks VREF through the limiter's input pair
------------------------------------------------------

In ``signoff sim clampstep --corner ff_hot`` the field step lifted VREF by
up to 100 mV, and ten mismatch samples at 10 pF had peaked at 1.917 to
1.957 V. Scratch copies of that run (10 pF, extracted rectifier and limiter,
internal nodes saved) traced the kick. VREF rose from 0.605 V to 0.708 V
within 30 ns of the step (0.607 V to 0.657 V on 100 pF). The OTA tail rose
from 0.72 V to 0.95 V as the boost followed the shunt current, and the
gate-source capacitance of the input device M2 (about 0.1 pF) carried that
charge into VREF. Feeding the limiter's VREF pin from an ideal copy of VREF,
which was done in the scratch copy only, cut the rise to 30 mV. The same copy
for the power-good cell's pin left 84 mV, and removing the reference's
start-up capacitor CK changed nothing, so the input pair carried about 70 mV
of the kick and the power-good comparator and the reference the rest.

VREF does not set the peak, though. Within the first 100 ns the OTA moves the
shunt gate by only a few millivolts, so the gate is lifted by the Miller
capacitors alone, from its rest level near the floor (0.19 V at ff_hot) to
the 0.60 V that the 0 dBm shunt current needs. The peak is therefore close to
VREC at the step plus that swing divided by the Miller ratio (0.86). Each
filter below started from a gate 10 to 15 mV lower than the unfiltered run
and peaked higher:

1. 1 Mohm (175 um of xhigh_po) and 1 pF from M2's gate to VSS. VREF rose by
   46 mV and the peak was 1.945 V (1.922 V unfiltered). In a scratch
   wake-up deck with a Norton feed (60 uA behind 3 V open circuit, 100 pF,
   RF pins on 50 ohm, schematic cells) the filter's capacitance slowed VREF
   so far that REFOK rose at ff_hot with VREF at 0.48 V, 20 % low, and PGOOD
   rose at VREC 1.31 V.
2. 0.25 Mohm with 1.8 pF, 0.5 Mohm with 1.8 pF and 2 Mohm with 0.45 pF gave
   peaks of 1.946, 1.946 and 1.926 V.
3. The 1 Mohm filter with a third Miller capacitor of 1.2 pF, then 2.45 pF.
   The peaks fell to 1.922 and 1.906 V.
4. 0.57 Mohm and 0.1 pF, the values of the power-good cell's kickback filter,
   with the third Miller capacitor. This was drawn and extracted, and the
   kick fell to 43 mV (10 pF) and 35 mV (100 pF). But the startup bench on a
   1 us ramp then settled in 7.65 us at ss_cold against 5 us, REFOK rose
   with VREF 1.06 % off on the 100 us ramp at ff_hot, and the dip bench gave
   3.2 % at ff_hot. A bisection on the schematic (``signoff sim startup
   --schematic --corner ss_cold``) put all of it on the filter's 0.1 pF, which
   hangs on the shared VREF through 0.57 Mohm: 5.45 us with it and 4.11 us
   without it, with every other change in place.

So the limiter's VREF input is not isolated, and the kick stays at about 100
mV at ff_hot on 10 pF (not remeasured after the filter was taken out). The
reference's output would need to drive such a filter (a buffered copy), and
this was not tried. What the limiter keeps is the Miller capacitance of 3.7
pF in three equal MIM capacitors, which raises the Miller ratio. After DRC,
LVS and extraction ``signoff sim clampstep`` gives 1.872 and 1.871 V at tt,
1.855 and 1.855 V at ss_cold and 1.904 and 1.906 V at ff_hot (10 and 100
pF), against 1.881, 1.862 and 1.922 to 1.924 V before, and the new row
clamp_step_mismatch gives 1.897 to 1.932 V (sigma 14.9 mV) over ten samples
at ff_hot on 10 pF.

Shunt drawn on by the Miller capacitors before REFOK
----------------------------------------------------

The Norton deck above reproduced the stall of the -6 dBm wake-up at
ss_cold. The limiter drew up to 30 uA at VREC 0.63 to 0.72 V, with the shunt
gate 50 to 100 mV under VREC. The only pull-down, MPD (lvt, W 0.5, L 4), is
gated by REFOKB, and below about 0.7 V REFOK floats near 0.14 V while the
REFOK inverter has no drive, so REFOKB lagged VREC and MPD was off. Each try
below changed a scratch copy of the limiter's netlist in that deck:

1. A second pull-down MPF (lvt, W 2, L 0.15) with 100 kohm in its source.
   Still 29 uA at ss_cold, because its gate was as dead as MPD's.
2. As 1, with 0.2 pF (CRB) from VREC to REFOKB, so that REFOKB follows VREC
   from the first cycle. 15 uA.
3. As 2, with MPF at W 10 and L 0.25. 8.1 uA. The source resistor cut MPF's
   gate drive, because near VREC 0.6 V the lvt device has only its
   threshold to work with (0.7 uA at 0.5 V and 9 uA at 0.6 V at ss_cold,
   DC sweep).
4. As 3, with the resistor in MPF's drain and the 3.7 pF Miller capacitance
   of the entry above. 5.5 uA, but in the RF wake-up ``signoff sim wakeup
   --corner ss_cold`` raised PGOOD at VREC 1.653 V, over the 1.65 V of the
   wake-up threshold row, because MPF's resistor added about 5 uA to the
   current that the onset diode must carry.
5. As 4 without MPD, with the resistor cut to 50 kohm, so that MPF alone
   sets the onset level. In the Norton deck with 80 uA behind 3 V the onset
   level fell from 1.624 to 1.580 V at ss_cold and from 1.334 to 1.311 V at
   ff_hot.

The limiter keeps 5. The new onset bench feeds VREC from zero through 120 uA
behind 3 V open circuit, about the 56 uA that the limiter takes at the onset
level in the ss_cold wake-up, and reads VREC when REFOK rises. Over 30
mismatch samples at ss_cold it gives 1.591 to 1.610 V against 1.65 V
(``signoff sim onset --corner ss_cold``). A copy of the wakeup bench with the
limiter's supply current probed (extracted cells, means over 20 ns, REFOK
low) gives the figures below. They were taken before the VREF filter and
the faster boost of the next entry were taken out again, which do not act
before REFOK.

.. list-table:: Largest mean limiter current before REFOK
   :header-rows: 1

   * - Corner
     - VREC 0.5 to 0.8 V
     - VREC 0.8 to 1.2 V
   * - tt
     - 12.0 uA (0.61 V)
     - 5.5 uA (1.19 V)
   * - ss_cold
     - 15.5 uA (0.66 V)
     - 5.8 uA (0.8 to 0.9 V)
   * - ff_hot
     - 7.7 uA (0.5 to 0.6 V)
     - 12.2 uA (1.1 to 1.2 V)

This is well under the 28 to 55 uA of the first drawn design at ss_cold, but
the limit of 1 uA below VREC 1.2 V is missed at every corner, for two
reasons. Near VREC 0.6 V at ss_cold the lvt pull-down has little more gate
drive than the shunt, while the Miller capacitors push about 1.9 uA (3.7 pF
at 0.5 V/us) into the gate. Above about 0.8 V the onset branch itself
conducts: the onset diode turns on once VREC exceeds its threshold over the
pulled-down gate, and the shunt takes the wake-up current only 0.1 to
0.35 V higher (1.33 V at ff_hot). Under 1 uA at 1.2 V at ff_hot needs an
onset level above about 1.45 V there, and with two thresholds in series
that puts ss_cold well over 1.65 V.

Hand-over after REFOK at -6 dBm
-------------------------------

After REFOK the loop must lift VREC from the onset level to its own. The
shunt gate then has to fall while VREC rises, so the OTA must sink the
Miller current (3.7 pF times the rise rate) and pull the gate down as well.
At 0 dBm the boost copy soon reaches its MRL limit of about 2.2 uA. At
-6 dBm the shunt carries only 10 to 30 uA at the onset level, so even a copy
of 1/24 adds about 1 uA, and it falls with the gate. In the Norton deck at
ff_hot the gate settled near 0.43 V while VREC climbed at 0.18 V/us, with
the shunt still drawing about 10 uA and a net sink of only about 0.7 uA.
PGOOD followed REFOK by (Norton deck, ff_hot, 60 uA behind 3 V):

1. 3.7 us in the first drawn design.
2. 1.72 us with the boost ramp capacitor MCC at W 1, L 0.5 (the boost then
   follows REFOK within about 0.2 us) and the copy MR at W 8.4, L 0.35.
3. 1.57 us as 2 with the tail MT three times wider (300 nA), which would
   add 0.2 uA of quiescent current.
4. 1.25 us as 2 with MR four times wider, whose gate load would raise the
   clamp-step peak.

With 2 drawn and extracted, ``signoff sim wakeup`` raised PGOOD at 4.89 us
(tt), 5.91 us (ss_cold) and 5.21 us (ff_hot), 1.25 us after REFOK at ff_hot,
and the clamp runs ended 6 to 7 us after REFOK at tt and 4.8 to 5.5 us at
ff_hot (about 10 us before), with peaks of 1.752 to 1.776 V. It was taken
out again together with the VREF filter when the startup and dip rows failed
and the loop bench gave no phase margin at ff_hot with 1 uA in the shunt on
10 pF (the loop gain stayed under 0 dB). The bisection above then put the
startup and dip misses on the filter alone. Which of the two changes cost
the loop's gain at 1 uA was not found, and the faster boost was not tried
again without the filter. The limiter now has the earlier MR and MCC, and
the loop bench gives 152 to 154 deg (loaded) and 100 to 110 deg (switch
open) at ff_hot with 1 uA in the shunt. With them ``signoff sim wakeup``
raises PGOOD at 4.78 us (tt), 5.67 us (ss_cold) and 6.48 us (ff_hot),
against 5.13, 6.50 and 6.70 us before, so the aim of 5 us is met at tt only,
and a clamp run at tt ends 9.2 us after REFOK (``signoff sim clamp --corner
tt``, 10 pF, PD low, 634 s of CPU).

Model fit's limiter point unsettled on the repaired limiter
-----------------------------------------------------------

The first ``signoff sim model`` at the three corners on the merged design,
with the 3.7 pF Miller capacitor and the new onset pull-down, stopped at tt
and ss_cold: the REFOK-high staircase's 60 uA level had not settled after
its 30 us hold, with VREC still moving by 1.36 mV (tt) and 2.37 mV
(ss_cold) between its last two 5 us windows against the 1 mV test. That
level now holds for 60 us. The same run then gave every model row at the
three corners, and the settling test is unchanged.

Power-down current over the stretch goal
----------------------------------------

The idle bench gives 1754 nA with PD high at ff_hot (VREC 1.5 V, 70 C)
against the stretch goal of 100 nA. A copy of that run (cells of the CI
run on c21bfbc, extracted limiter) with an ammeter in each block's VREC
pin split it up:

=========================  ===========  ===========
Block                      PD low       PD high
=========================  ===========  ===========
reference                  1265 nA      1265 nA
limiter supply             292 nA       292 nA
limiter divider (VSENSE)   91 nA        91 nA
power-good cell            302 nA       78 nA
rectifier leakage          28 nA        28 nA
=========================  ===========  ===========

PD keeps the reference and the limiter biased, so that VREC stays clamped in
power-down. Each try below went further than that rule allows, in the same
copy and only there, to find the floor:

1. An NMOS (lvt, W 1, L 0.5) pulls the reference's VN to VSS while PD is
   high. The reference falls to 71 nA, but REFOK falls with it, the onset
   clamp takes over at 1.5 V, and the limiter draws 726 uA.
2. As 1, with the limiter's REFOK pin held high by PD (an ideal OR in the
   copy) and the shunt gate pulled to VSS by an NMOS on PD. 291 nA, with
   VREC no longer clamped.
3. As 2, with the limiter's divider switched off by a PMOS on PD. 209 nA.
   What is left is leakage and the power-good cell's divider at 70 C.

Even with the clamp given up, the macro stays twice over the goal, and the
clamp in power-down is a requirement. The stretch row stays missed.

PCE bench off its delivered power above -6 dBm
----------------------------------------------

The two-trial pce bench landed at -6.13 dBm at the ff_high_passives crossing
(``signoff sim signoff/crossings/crossings.toml pce --corner
ff_high_passives``), which the measurement refuses. A third trial was added
that runs when the second is more than 0.1 dB off, with the same step on
amplitude squared from the second trial. It gave 73.36 % at -6.04 dBm there,
but at tt the curve points at -3 and 0 dBm still ended at -3.13 and
-0.29 dBm (the first ``make curve`` run). From -6 dBm up the delivered power
grows as the amplitude to about 1.3, not 2, so the rectifier takes a
smaller share of the available power as the drive rises, and a step that
assumes amplitude squared falls short every time. Which part of the input
impedance moves was not traced. The third trial now steps along the power
law through the first two trials (exponents 1.32 at ff_high_passives and
1.25 to 1.27 at -3 and 0 dBm), which gave
-6.00 dBm and 73.25 % at ff_high_passives, and -2.99 and 0.01 dBm at tt
(``make curve`` on commit 4ad25a6).

REFOK before VREF has settled at ff and 0 C
-------------------------------------------

At the ff_cold crossing (``signoff sim signoff/crossings/crossings.toml
startup --corner ff_cold --samples 0``) REFOK rose with VREF 2.05 % high on
the 1 us ramp and 0.87 % on the 100 us ramp. A scratch copy of that run
saved the reference's inner nodes and put 0 V sources in series with the
VREF pins of the limiter and the power-good comparator.

The kick ended at 0.93 us. VREF peaked 10 % high at 1.3 us, and REFOK rose
at 2.41 us with VREF still 2 % high, although VN was within 0.7 mV of its
final value from 2.0 us on. Two things held VREF up:

- The limiter pushed up to 17 nA into VREF between 1.6 and 2.1 us. Its bias
  IB_LIM is charged by MPL alone (110 nA) into the limiter's bias diode and
  the gate of its boost limit MRL, and it reached its final 0.585 V only
  near 2 us. As the tail current came up, the OTA's tail node rose from
  0.77 to 0.93 V, and the input pair's gate capacitance carried that step
  into VREF. At 0 C the onset clamp holds VREC at 1.746 V, within 10 mV of
  the limiter's own level. At ff_hot it holds VREC at 1.64 V, and the tail
  rose by about 0.05 V.
- At 0 C the kick leaves the core further above its final current (VN
  70 mV high at 0.9 us, against 39 mV at ff_hot), so VREF peaks higher and
  falls back with a time constant near 0.4 us. RT CT is the same as at
  ff_hot, because the models give res_xhigh_po no temperature coefficient.

With the limiter's VREF pin fed from an ideal copy of VREF (scratch only)
the error at REFOK was 0.99 %, and with the comparator's pin fed the same
way as well it was 0.4 %.

Three changes were tried in scratch runs on the 1 us ramp. The figures are
at ff_cold, with the settling time at ss_cold in parentheses (3.97 us
before):

1. A follower from SU into IB_LIM, on only while the kick lasts, so the
   limiter's bias settles during the kick. A regular-Vt device (W 0.42,
   L 1) gave 1.14 % (4.01 us) and an lvt device 1.08 % (4.19 us). The lvt
   figure equals that of the same circuit with the limiter's pin on an
   ideal copy, so the limiter's share was gone. At tt and ff_hot the error
   fell from 0.82 and 0.81 % to 0.26 and 0.37 %.
2. With the lvt follower, a kick that ends sooner or pushes less. MD at
   W 4 and W 8 gave 1.33 and 1.14 % (4.41 and 5.35 us), because the kick
   ended at the same time while VREF rose steeply. MS at L 3 and L 4 gave
   0.74 and 0.83 % (4.69 and 5.21 us), and a clamp of an lvt and a
   regular-Vt diode on SU gave 0.66 % (4.71 us). Each trades the overshoot
   at ff and 0 C against the start at ss_cold, so none was kept.
3. The lvt follower with RT at 620, 650, 680 and 700 um (570 um before).
   The errors were 0.97, 0.58, 0.45 and 0.31 %, with VREF 0.99, 0.81, 0.64
   and 0.57 % high 50 ns before the REFOK edge, and 4.19 us at ss_cold in
   every case.

Note that the figure is read at the REFOK edge itself, where VREF moves by
about 0.5 % within 10 ns (the limiter's onset switch and pull-down let go,
and VREC steps up by about 15 mV). A run's figure can therefore sit up to
0.4 % under VREF's error just before the edge, and scratch runs without
the sign-off start-up file differed from ``signoff sim`` by up to 0.2 %.
Before the change VREF was 1.13 % (tt) and 0.93 % (ff_hot) high 50 ns
before the edge, and those rows read 0.82 and 0.64 % only because of the
edge.

The reference now has the lvt follower MLK and RT at 700 um (5.2 Mohm, RT
CT about 4.1 us). The new row ``refok_settled_cold`` runs the startup bench
on the 1 us ramp at 0 C at each corner, which at ff_hot is the ff_cold
crossing. The figures below are from ``signoff sim signoff/ilmrect.toml
startup``, from ``--at tramp=1u --at temp=0`` for the cold row, and from
``signoff sim wakeup``, before and after the change.

.. list-table:: Startup and wake-up with MLK and the longer timer
   :header-rows: 1

   * - Corner
     - refok_error_pct, 1 us
     - refok_error_pct, 100 us
     - refok_settled_cold
     - settle_us
     - t_pgood_us
   * - tt
     - 0.039 (0.820)
     - 0.617 (0.617)
     - 0.119
     - 1.97 (3.71)
     - 5.28 (4.78)
   * - ss_cold
     - 0.245 (0.126)
     - 0.069 (0.056)
     - 0.245
     - 4.21 (3.95)
     - 6.26 (5.67)
   * - ff_hot
     - 0.001 (0.640)
     - 0.873 (0.969)
     - 0.343 (2.053)
     - 2.98 (2.66)
     - 6.78 (6.48)

PGOOD now comes 0.3 to 0.6 us later, with VREC at the PGOOD edge at
1.486 V (tt), 1.601 V (ss_cold) and 1.490 V (ff_hot). The ss_cold settling
time rose because the limiter's push no longer lifts VREF into its band
from below. The dip bench gives VREF within 0.46 % (tt), 0.54 % (ss_cold)
and 0.11 % (ff_hot) at the new PGOOD edge with one REFOK and one PGOOD edge,
and the quiescent current at tt is 1.462 uA (``signoff sim idle``). With 30
mismatch samples (``signoff sim threshold --samples 30``) the 3-sigma
thresholds are 1.623 V rising and 1.211 V falling at ss_cold (1.631 and
1.214 V before), and 1.595 and 1.239 V at ff_hot, with a hysteresis of at
least 110 mV. The falling threshold at ss_cold keeps 11 mV to its 1.2 V
bound.

At the ss_cold_high crossing the settling time is now 5.23 us against
5 us (4.64 us before). It is read at a kick of 3.1 % about 1.5 us after
REFOK, when the limiter's boost ramp comes in, and the later REFOK moves
that kick along with it. VREF itself was within 0.17 % of its final value
50 ns before REFOK there.

Doubled floor lifts the clamp step at ff_hot
--------------------------------------------

At the ff_high_passives crossing (ff, 70 C, high resistors and capacitors)
the shunt leaks about 1 uA with its gate on the floor, which is the whole of
the 1 uA loop point, so the loop gain stays near -0.2 dB at DC and the loop
bench gives no phase margin there. The floor was doubled to twelve times the
shunt (the twelve floor devices at W 200 in four 50 um fingers, and each
floor unit of the drawn row at nf 4 with the same interdigitation and
dummies). DRC, LVS and the limiter's own row passed (``signoff run
signoff/limiter.toml``, 91.2 deg at ss_cold), and the cell kept its outline
of 211 by 211 um. These runs used the extracted rectifier and limiter:

==========================================  ================  ================
Run                                         Six times         Twelve times
==========================================  ================  ================
loop, ff_high_passives, 1 uA, 10/100 pF     no figure         169.0/161.8 deg
loop, ff_high_passives, 500 uA, 10/100 pF   not run           88.6/88.4 deg
loop, tt, least loaded/switch open          85.95/81.09 deg   85.96/80.65 deg
loop, ff_hot, least loaded/switch open      not run           87.64/87.59 deg
loop, ss_cold, least loaded/switch open     not run           86.20/83.13 deg
clamp, ff_hot, peak                         1.787 V           1.792 V
clampstep, ff_hot, 100 pF                   1.906 V           1.934 V
clampstep, ff_hot, ten samples at 10 pF     1.897 to 1.931 V  1.922 to 1.964 V
==========================================  ================  ================

The crossing runs were ``signoff sim signoff/crossings/crossings.toml loop
--corner ff_high_passives --samples 0 --at ishunt=1u`` (and ``500u``), and the
six-times clampstep figures come from a rerun of the same bench on commit
cf16d39. The other six-times figures are those of the design before the
change and were not rerun. The clamp run at ff_hot gave no figure at 100 pF with PD low,
because two time stamps of its waveform file were equal at the printed
precision and the measurement refused the file.

Five of the ten clampstep samples went over the 1.95 V limit. A copy of the
100 pF clampstep run with extra measures showed the cause. Before the step
the floor rested at 0.163 V against 0.190 V, and the shunt gate took 123 ns
against 113 ns to reach 0.5 V after the step, so VREC overshot further. The
floor was put back at six times the shunt. The idle, onset and wakeup
benches were not run on the wider floor. The loop at 1 uA on the hot fast
corner needs a fix that does not rest the shunt gate lower.

Power-good hysteresis against the weak-field band
-------------------------------------------------

The band in which PGOOD duty-cycles (see "PGOOD duty-cycles in a weak
field") is about 0.27 V of hysteresis wide, and the step could not be
widened on the first reference, whose core PMOS mirror (MPA against MPB,
20 um2 a side) sets most of the spread of VRISE and VFALL (see the threshold
mismatch budget in the design review). Two more tries scaled that mirror's
units at the same W/L, so that only their mismatch and capacitance change,
together with MPO:

1. Units of W 2.36 L 8.49 (40 um2 a side) and the step RDM at 136 um with
   RDT at 1781 um. ``signoff sim threshold --samples 30`` gave a sigma of
   VRISE of 37.6 mV against about 47 mV at ss_cold, VRISE at 3 sigma of
   1.632 V, VFALL at 3 sigma of 1.218 V and a hysteresis of 197 mV there,
   and the weakfeed band at tt narrowed to 87 mV (shortest burst 10.7 us).
   Merged with the REFOK mend of the entry above, though, the larger
   capacitance on VP slowed the core: REFOK rose with VREF 1.43 % off on the
   1 us ramp at ff_hot and 0 C (row refok_settled_cold), and the reference
   settled in 4.89 us at ss_cold against 5 us (``signoff sim startup``).
2. Units of W 2 L 7.2 (28.8 um2 a side), RDM 114 um and RDT 1794 um. The
   startup rows hold (4.47 us at ss_cold, 0.57 % on the cold row) and the
   threshold rows hold with about 15 mV to spare at ss_cold (VRISE at 3
   sigma 1.634 V, VFALL 1.215 V), with a hysteresis of 162 to 175 mV. The
   weakfeed band fell to 68, 70 and 32 mV (tt, ss_cold, ff_hot) from 143,
   151 and 52 mV. But VRISE rose to 1.51 to 1.52 V, so PGOOD came at
   7.24 us at ff_hot in the wakeup bench, and the model's wake-up at ff_hot
   reached 7.89 us against its limit of 8 us (``signoff sim model --corner
   ff_hot``).
3. The units of 2, with RDM at 91 um and RDT at 1764 um, so that VRISE
   stays near 1.49 V and only VFALL moves down, as far as its 3-sigma row
   allows. ``signoff sim threshold --samples 30`` gives VRISE at 3 sigma of
   1.607 V and VFALL at 3 sigma of 1.215 V at ss_cold (1.217 V at tt), and a
   hysteresis of 137 to 150 mV, against 116 to 129 mV on the first
   reference. ``signoff sim wakeup`` raises PGOOD at 5.30, 6.29 and 6.74 us
   (tt, ss_cold, ff_hot), and the model at ff_hot wakes at 7.38 us. The
   weakfeed band is 144, 99 and 25 mV wide (tt, ss_cold, ff_hot), with
   shortest bursts of 6.3, 6.6 and 12.6 us.

The macro keeps 3. A hysteresis that clears the band needs about twice the
present one, which the 3-sigma windows allow only with a VREF spread
several times smaller than what a larger mirror gave here, so the band
stays, and the datasheet gives it with the burst length.

Clamped curve points read before the limiter settled
----------------------------------------------------

``make curve`` on commit 4ad25a6 gave VREC 1.870 V at -3 dBm and 1.926 V at
0 dBm at tt, against about 1.76 V in the clamp bench. The pce bench read
them 350 cycles after a start at 1.75 V. Within the first cycles the carrier
lifts VREC, and the shunt gate with it through the Miller capacitors, and
the loop then removes the extra charge on the Miller capacitors slowly. The
bench's storage test over 20 cycles passed throughout, with the storage
capacitor carrying under 1 % of the load current.

Two scratch copies of the tt deck ran one trial of 12 us from the start of
trial 3 (1.2884 V at -3 dBm, 2.2301 V at 0 dBm, VREC at 1.75 V), with the
shunt gate saved. The 20-cycle means were:

==========  =====================  =====================  ======================
Point       at 0.38 us             at 12 us               VREC drift over 1 us
==========  =====================  =====================  ======================
-3 dBm      1.8697 V, 46.35 %      1.7694 V, 42.16 %      -2.34 mV at 12 us
0 dBm       1.9258 V, 24.66 %      1.7633 V, 21.22 %      -0.53 mV at 12 us
==========  =====================  =====================  ======================

The shunt gate moved by only 5.5 mV (0 dBm) and 7.5 mV (-3 dBm) over the
same time. VREC approached its level with time constants of about 2.4 us at
0 dBm and 4.9 us at -3 dBm, and the delivered power fell by 0.11 and
0.07 dB. The runs took 1003 s and 856 s of CPU.

Two ways to start the loop nearer its level failed:

1. An ``.ic`` on the shunt gate for the long trial alone, switched by
   ``.if`` on a deck parameter. Any ``.if`` in a deck that includes the
   kit's combined models stops ngspice with ``Undefined parameter
   [crdlm2]`` from capacitor models that are otherwise never evaluated, and
   an ``.ic`` that is always present would change the -6 dBm bench.
2. Starting VREC at the divider's reading of the limiter's level (VREC times
   VREF over the tap voltage, from the trial before). At -3 dBm this gave
   1.7927 V, about 28 mV above where the loop settles. The operating point
   then drove the shunt gate high and VREC fell to 1.435 V in trial 2. Near
   the level the operating point's gate moves about 13 mV for each mV of
   VREC, so the start would need the level to about 1 mV. The run was
   stopped.

The deck now runs trial 3 as a settling trial of fixed length when its
``settle`` parameter is set (17 us at -3 dBm and 12 us at 0 dBm in ``make
curve``), aimed 0.05 dB above the target, and the measurement refuses a
settling trial whose VREC moved by more than 1 mV over its last 1 us. With
``settle`` at 0, ``signoff sim signoff/ilmrect.toml pce --corner tt`` still
gave 75.4765 % at 1.68736 V (-5.99488 dBm) in 42 s of CPU. In the model
command a 10 us settling trial at -3 dBm left the model's VREC moving by
1.39 mV over the last 1 us (``signoff sim signoff/ilmrect.toml model --corner
tt``), so the model's clamped points run for 20 us.

The first ``make curve`` with the settling trial (commit 8687c55) gave
20.95 % at 1.7633 V and -0.05 dBm at 0 dBm, with VREC moving by -0.51 mV
over the last 1 us, in 904 s of CPU. Its -3 dBm point ran the whole 17 us
in 1264 s of CPU, but the trial ended on a step of about 20 fs, which the
8 digits of ``wrdata`` printed as a repeated time, and the measurement
refused the file. The model command hit the same at -3 dBm. A settling
trial is now written with 13 digits. In the second ``make curve`` (commit
b6ce217), on a machine shared with other simulations, 0 dBm gave the same
figures in 1512 s of CPU, and ``signoff sim`` stopped the -3 dBm run after
its 30-minute wall-clock limit with 1670 s of CPU spent, so that point is a
miss in the curve. It has not been run to the end with the 13-digit
output.

Clamp runs stopped by the time-out on a loaded machine
------------------------------------------------------

A whole ``signoff run signoff/ilmrect.toml`` on commit 01d24a5 was started
beside ``make crossings`` on four cores and ``make curve`` on two, so that
about fourteen ngspice runs shared eight cores. Eight of the twelve clamp
runs (tt and ff_hot) then had not finished after signoff's 30 minutes a
run, and the clamp row was not measured. Every other row of that run was
met. The same runs take 634 s (tt) to about 1000 s (ff_hot) of CPU on a
free core, so the clamp bench only fits its time-out when the sign-off run
has the machine to itself. That run was stopped, and the figures of the
datasheet come from the sign-off run of ``.ci/run`` instead. The -3 dBm
point of ``make curve`` (17 us of RF, about 1300 s of CPU on a free core)
was stopped the same way at the pce bench's 60 minutes, and was run again
on its own.

Model fault lost to a late REFOK edge
-------------------------------------

In the sign-off run of ``.ci/run`` on b2f3c57 the planted fault
(the REFOK timer capacitor three times too large) stopped the model command
at ss_cold, so the row that should fail gave no figure and the fault counted
as not caught. With the longer RT, the tripled timer makes the model's REFOK
rise slowly, and PGOOD, which the model gates at half of VREC, rose while
REFOK was at 70 % of VREC. The Norton-fed run stopped 0.5 us after PGOOD,
before REFOK passed the measurement's high level, and the command refused
the run. The wake-up decks now run 3 us past PGOOD.

Rectifier-alone bench left behind by the pce measurement
--------------------------------------------------------

The landing CI run on b37c9b8 gave SIGNOFF FAIL for the rectifier
configuration: the pce measurement had gained the ``v(target)`` and
``v(settle)`` columns for ``make curve``, and refused the
waveform of ``bench/rectpce.spice``, which still wrote the old columns, at
all three corners. The ilmrect and limiter configurations passed in that
run. The rectifier-alone bench now carries the -6 dBm target and a zero
settling length on nodes and writes them, and a test reads every
configuration's measured benches and checks that each deck writes the
columns its measurement reads. ``signoff run signoff/rectifier.toml`` on
the tree committed as 8db9117 then gave SIGNOFF PASS, with PCE 79.39 % at
tt, 77.25 % at ss_cold and 76.20 % at ff_hot on the extracted rectifier.

Field rise with the PCE load on VREC
------------------------------------

The clampload bench settles the macro at -6 dBm delivered into 15 kohm
parallel 10 pF with PD high, VOUT open and REFOK high, and then raises the
open-circuit amplitude to 2.4 V (0.1 to 0.5 dBm delivered into the clamped
rectifier) over ten carrier cycles or over 1 us. In the sign-off run of
``.ci/run`` on 2092a12 (extracted rectifier and limiter) VREC peaked at
2.059 V (ten cycles) and 2.039 V (1 us) at tt and at 2.044 and 2.029 V at
ss_cold, against 1.95 V. At ff_hot, where VREC rests lower before the rise
(1.655 V against 1.709 V at tt), the peaks were 1.947 and 1.930 V. The
clampstep bench had missed this, because its 12 kohm load holds VREC about
0.2 V lower before the step, and the clamp bench starts before REFOK, where
the onset clamp holds VREC.

Before the rise the load takes the rectifier's current, so VREC sits 50 mV
under the loop's level (about 1.71 V at tt) and the OTA holds the shunt gate on
its floor (0.33 V). The shunt current at 0 dBm needs about 0.64 V on the
gate, four decades of current above the floor's idle 17 nA. The Miller
capacitors lift the gate by 0.9 of the rise of VREC, and the OTA adds only
its 100 nA tail, so VREC climbs about 0.3 V before the shunt takes the
rectifier's surplus: at tt it reached 2.02 V 20 ns after the start of the
ten-cycle rise. After the peak the OTA pulls VREC down at about 0.07 V/us.
The 1 us rise gives nearly the same peak, at the end of the rise. A rise
over 3 us is still too fast for that pull-down: ``signoff sim
signoff/ilmrect.toml clampload --corner tt --at trise=3u`` on 4c0edf4
(extracted rectifier and limiter) read a peak of 1.994 V, with the
20-cycle mean of VREC falling at about 0.06 V/us over the microsecond
after the rise.

Scratch copies of the tt runs, with devices added to the extracted limiter
without wiring of their own, tried to close that gap. They started from
0.76 V open-circuit before the amplitude trial was added, and the peaks at
2.4 V are given for ten cycles and 1 us, against 2.060 and 2.040 V with the
limiter unchanged:

1. A rate detector: a PMOS (W 16, L 0.5) from VREC into the shunt gate,
   with its gate on 0.5 pF that follows VREC through 0.8 Mohm and a PMOS
   diode. At 2.6 V the 20-cycle means moved by under 0.1 mV. VREC rose by
   0.33 V in 20 ns, so the held gate never lagged by more than the rise
   itself and the PMOS stayed under its threshold.
2. The held gate on a PMOS diode biased at 13 nA from IBIAS, with an
   eight-times mirror into a node that a dead-band device sinks and an lvt
   diode joins to the shunt gate. With the dead band copied from the OTA's
   mirror (20 times) the ten-cycle peak at 2.6 V was 2.033 V, against
   2.068 V in try 1. With a fixed dead band
   of 2 uA from IBIAS the peaks were 2.038 and 2.006 V. That detector
   raised the power-down current at ff_hot and 70 C from 1792 to 1873 nA
   (idle bench).
3. As 2 with five times the diode's bias (520 nA at rest): 2.018 V at ten
   cycles. 9 pF of MIM on VREC inside the limiter: 2.058 V, and 2.032 V
   together with 2.
4. The floor cut from 24 fingers to 2, which raises the shunt's idle current
   twelve times and rests the gate 78 mV higher: 1.971 and 1.951 V. The idle
   bench at ff_hot and 70 C then gave 2343 nA in power-down and 2.58 uA
   enabled, against 1792 nA and 2.03 uA.

The detectors that draw about 100 nA at rest give at most 2 uA at the
ten-cycle rise before VREC is already 0.2 V up, because their gain is the
same 85 mV a decade as the shunt's. By the Miller ratio, holding 1.95 V
needs the shunt gate to rest near 0.43 V at tt, about 250 nA of idle shunt
current near the loop's level (hand estimate). The idle current that the
floor sets flows at VREC 1.5 V too, which raises the power-down miss by far
more than a tenth. The limiter is unchanged, and row ``clamp_rise_loaded``
stands in ``signoff/pending`` as unmet.

Sign-off run of CI on a slow machine
------------------------------------

The ``.ci/run`` on a fresh clone of 2092a12 gave SIGNOFF FAIL for ilmrect
after 107 minutes. Every run there took three to five times the CPU of the
bench CPU table (the threshold deck 25 to 28 s against 5.3 s, a loop run
143 to 263 s against 39 to 46 s), and the threshold deck took 13 s on the
same machine afterwards, beside three other runs. The eight clamp runs at tt and ff_hot then
reached signoff's 30 minutes a run and gave no figure. Under the planted
REFOK timer fault the model's wake-up run at tt wrote two equal time
stamps at 13.2139 us, because its waveform was printed with eight digits,
and the measurement refused it, so the fault was not counted as caught.
Every other row and the clampload figures were read. The clamp bench now
allows 60 minutes a run, the model's decks print twelve digits, and
``.ci/run`` starts the drawn cells' configurations beside the macro's. On a
machine this slow the whole run would still take about two hours, over
CI's limit, because the clamp runs at tt and ff_hot would need about 50
minutes each (estimated from the ratio of the clamp to the pce run in the
bench CPU table).

PGOOD turned back by the tap changeover on a slow rise
------------------------------------------------------

On the pgslow bench (VREC climbing at 2 mV/us through VRISE, RF idle, step
held at 1 ns) PGOOD rose, fell to 0 V and rose again within about 20 ns at
ff_hot, nominal and in all 30 mismatch samples there (``signoff sim
pgslow``, extracted rectifier and limiter); tt and ss_cold gave one edge.
When PGOOD switched, the comparator's second stage O2 was still creeping
through the NAND's threshold, at about 0.58 V. The tap changeover pulled
the input about 11 mV under VRF for a few ns, O2 dipped by some 30 mV, and
the NAND switched back before the falling tap's overdrive drove O2 away.
The threshold bench's 25 mV/us ramp and the pgstep bench's 30 mV steps
give O2 enough overdrive at the edge that it never showed there.

Two tries, the second kept:

1. O2 drove a plain six-transistor Schmitt trigger and an inverter before
   the NAND (thresholds on O2 of 0.89 and 0.45 V at VREC 1.47 V, tt, DC
   sweep of the trigger alone). pgslow gave one edge at the three corners
   and in all 30 ff_hot samples, but the trigger drew up to 42 uA from
   VREC while O2 passed its upper threshold (ff, 125 C, DC sweep). In the
   ``.ci/run`` on a fresh clone of 5374ff8, VREC fell about 3 mV through
   the 1 kohm source of the model fit's triangle at ff_hot in the 90 ns
   before PGOOD rose, in step with that current, so the fit refused the
   edge ("VREC moves the wrong way at a PGOOD edge") and the model rows
   there gave no value.
2. The same trigger with every one of its paths ending in a foot NMOS
   mirrored from IBIAS like the second stage's sink, so it draws at most
   about 40 to 80 nA. Its thresholds on O2 move up, to 1.10 and 0.70 V at
   VREC 1.48 V (tt; 0.90 and 0.54 V at ss and -40 C, 1.22 and 0.95 V at ff
   and 125 C, DC sweeps of the trigger alone), still some 0.3 V apart.
   pgslow gave one edge at the three corners and in all 30 ff_hot samples,
   and the model fit at ff_hot took the triangle's edges, with VREC rising
   at 23 mV/us in the 0.2 us before the first (``signoff sim model``).

Model PGOOD released at REFOK with its state set while gated
------------------------------------------------------------

The pgood module kept its hysteresis state while REFOK was low. While VREF
climbed, VREC stood over k_rise times VREF, and the state went high; at the
ff_hot onset level (VREC 1.336 V) it then stayed just over k_fall times
VREF (1.338 V), so the output went up as soon as REFOK enabled it. The cell
selects its rising tap from PGOOD, which is held low until REFOK, so it
compares VREC with VRISE there, and the transistors gave one edge at
6.84 us (wakeup bench of the sign-off run of ``.ci/run`` on 2bf8852).

The model's RF wake-up had capped its step at 1 ns, about one step a
carrier cycle. There VREC sat lower, and in the sign-off run of
``.ci/run`` on 2bf8852 the pulse at REFOK reached only 0.351 V, 26 % of
VREC, under the low level of the edge count. The run now caps the step at
30 ps, and row ``model_wakeup_edges`` counts PGOOD's edges in it, a pulse
that passes the low level (30 % of VREC) and falls back counting as a rise
and a fall. With the module as it was (``signoff sim signoff/ilmrect.toml
model``, extracted rectifier and limiter) PGOOD rose to 0.557 V, 42 % of
VREC, at 4.16 us from onset, 0.05 us after REFOK, fell back, and rose at
6.89 us: 3 edges at ff_hot. Scratch copies of the tt and ss_cold decks
gave 1. In scratch copies of the ff_hot deck the same pulse reached 64 % of
VREC at a 10 ps step, and from 0.791 V (the amplitude that delivers -6 dBm
into 15 kohm parallel 10 pF) PGOOD rose for good at REFOK, at 3.38 us with
VREC 1.381 V, under k_rise times VREF (1.453 V).

The feedback term of the module's state now takes the gated output, so the
threshold is the rising one while REFOK is low or PD high, as in the cell.
The same ``signoff sim`` after the change counts 1 edge at the three
corners. At ff_hot PGOOD rises at 6.93 us and peaks at 0.144 V (11 % of
VREC) at REFOK, where the state is still settling from the start-up; from
0.791 V it rises at 5.27 us with VREC 1.503 V (scratch copy). tt and
ss_cold did not move (5.12 and 6.20 us), and the fitted parameters are
unchanged, because the fit's triangle runs with REFOK settled.
