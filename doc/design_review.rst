Design review
=============

The plan was reviewed before any circuit was drawn, and again after a second
reading of the plan and the specification. Each finding below was shown with
a concrete failing case. The table gives the fix and the bench or run that
covers it. A row whose cover is a part not built yet stays on the pending
list in ``signoff/pending`` until that part exists.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 0 dBm on 10 pF, VREC passes 1.95 V about 40 ns after onset, long
       before a loop biased from the reference can act. A clamp row on the
       steady state alone would pass a circuit that peaks at 2.3 V.
     - blocks
     - The clamp row takes the maximum from onset, at 10 and 100 pF and with
       PD low and high. An onset clamp on the shunt gate acts while REFOK is
       low and is released once REFOK is high.
     - clamp bench, row ``clamp``
   * - R2
     - The OTA pole at the shunt gate and the VREC pole both fall below
       crossover, and the divider tap adds a third pole near 0.4 MHz. The
       worst point is near a shunt transconductance of 1/R_out, a few uA.
     - blocks
     - A MIM Miller capacitor from VREC to the shunt gate and a MIM
       feed-forward capacitor across the top leg of the divider. The loop is
       swept over 1, 3, 10, 100 and 500 uA at 10 and 100 pF.
     - loop bench, row ``limiter_stability``
   * - R3
     - With VFALL at 1.15 V and a 1 us falling path, VREC under a 12.5 uA
       load on 20 pF falls far below 1.1 V before the switch opens.
     - blocks
     - VFALL is at least 1.2 V at every corner, the falling path takes under
       0.5 us, and the sensor load is 500 kohm parallel 1 pF.
     - brownout bench, row ``brownout_vout``
   * - R4
     - PD left open at power-on is undefined with a keeper, and a sensor on
       VOUT that asserts PD loses its own supply once the switch opens.
     - blocks
     - A static pull-down clears PD at power-on. The reference and limiter
       stay biased in power-down. Only a driver with its own supply can hold
       the macro off.
     - pdmodes bench, rows ``pd_open_edges``, ``pd_driven_edges`` and
       ``pd_clamp``
   * - R5
     - A REFOK that only means that current flows lets the comparator decide
       at 70 % of the final current, with VREF 12 % low, so the switch
       closes near 1.17 V and PGOOD glitches.
     - blocks
     - REFOK rises once the branch current is within 2 % of its final value,
       after a delay longer than the settling.
     - wakeup bench, rows ``wakeup_threshold`` and ``wakeup_single_edge``
   * - R6
     - With 0.62 V per stage at ss_cold the stage-2 PMOS gate drive barely
       clears the threshold, and the stage-2 NMOS lose about 0.1 V to body
       effect. Wider devices raise the input capacitance past what the
       -6 dBm onset can drive.
     - costs margin, can block
     - Stage-2 NMOS in deep n-well on their own source, sizing at ss_cold
       first, coupling capacitors of at least ten times the node
       capacitance, and an input capacitance of at most 0.8 pF.
     - pce and wakeup benches at ss_cold
   * - R7
     - A 0.4 V lvt gate-source share in VREF moves VRISE by about 120 mV
       over the corners, and 2 mV of core-pair offset reaches VRISE as
       about 60 mV at 3 sigma.
     - costs margin, can block
     - The threshold budget is the corner shift plus the root sum of squares
       of the 3-sigma terms, the gate-source share is reduced, and the core
       pair and mirrors are common-centroid at 20 um2 or more.
     - threshold bench, rows ``pgood_rise`` and ``pgood_rise_mismatch``
   * - R8
     - A passive two-PMOS clamp sized for ss_cold conducts near 1.45 V at
       ff_hot, so it would draw microamperes in power-down.
     - costs the stretch row
     - The onset clamp acts only while REFOK is low, and PD keeps the limiter
       biased. The power-down stretch row is expected to be missed.
     - idle bench, stretch row ``power_down``
   * - R9
     - Searching the delivered power with long transients at every corner,
       with a searched model fit, came to several CPU-hours.
     - costs the CI target
     - RF transients start from ``.ic`` values, a power search takes at most
       two trials, the clamp bench drives at least 0 dBm with no search, and
       every bench records its CPU time.
     - bench CPU times, CI time
   * - R10
     - Model fit points at -3 and 0 dBm into 50 kohm would put VREC at 3.5
       to 5 V, outside the device models or inside the shunt.
     - costs margin, can block
     - Two loads per power keep VREC between 0.5 V and VCLAMP minus 0.1 V,
       plus one clamped point per power, with each residual printed.
     - model bench (not built yet)
   * - R11
     - A 20 pF storage capacitor with the sensor's capacitance on VOUT droops
       VREC past the hysteresis when the switch closes.
     - costs margin
     - The function rows use 100 pF, the switch turns on over about 1 us,
       and the sensor load is 500 kohm parallel 1 pF.
     - wakeup bench, rows ``function`` and ``function_typical``

Findings of the second reading
------------------------------

The second reading worked four cases through the plan by hand. Each case
that held is kept below, with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With REFOK high, VREC steady at 1.5 V and the shunt gate low, the
       field steps to 0 dBm. About 0.5 mA charges the storage capacitor, so
       VREC passes 1.95 V within about 10 ns on 10 pF, while the OTA has
       under 0.4 uA to lift the shunt gate. The clamp row only tests the
       onset, when the onset clamp is still active.
     - blocks
     - A fast path stays armed after REFOK and acts between VCLAMP and
       1.95 V.
     - clampstep bench, row ``clamp_step`` at 10 and 100 pF
   * - S2
     - The PCE bench starts VREC from ``.ic`` and stops after about 50
       cycles, when half of the starting error is still there. The storage
       capacitor then carries part of the load current, so a starting value
       near the target can pass both the PCE and the VREC rows.
     - blocks
     - The measurement refuses a run whose storage capacitor still carries
       more than 1 % of the load current over the last 20 cycles, and the
       bench runs about 350 cycles from the first trial's end state.
     - pce bench, and the measurement test on an unsettled run
   * - S3
     - The divider tap follows the comparator. VREC held at 1.35 V while
       VREF is still near zero lets the comparator select the falling tap,
       so REFOK later raises PGOOD at 1.35 V, below VRISE. Releasing PD at
       a steady 1.35 V lets a comparator that is still powering up latch
       PGOOD high.
     - blocks
     - While REFOK is low or PD is high the comparator output is forced low
       and the rising tap is selected, and PGOOD is enabled only after the
       comparator has settled.
     - pgstart bench, row ``pgood_no_early_edge``
   * - S4
     - The model's fits cover the rectifier, the load and the input
       impedance, but not the reference settling, the REFOK delay or the
       comparator delay. A corner whose REFOK delay takes the transistors
       past 8 us would pass the model's wake-up row at about 3.5 us.
     - blocks
     - The model fits the REFOK delay, VRISE and the comparator delay from
       transistor runs at each corner, and its wake-up time is compared
       with the transistor wakeup bench at each corner.
     - model bench (not built yet)

Findings on the first whole-macro circuit
-----------------------------------------

The first circuit to pass most rows at the typical corner was reviewed by
reading its netlists and benches and by short runs of single cells. Each
finding below was fixed at its cause, and each has a row or a recorded run
that fails without the fix. Rows that are still missed stand in
``signoff/pending`` with their figures, and their attempts are in the
design failure notes. The figures here come from ``signoff sim`` runs of
one bench at one corner, with the rectifier and limiter simulated from
their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Wake-up was a serial chain. At ss_cold with 100 pF, VREC passed
       VRISE at 3.4 us, REFOK rose at 7.0 us, and the comparator's 0.7 us
       enable delay stretched to 2.3 us, so PGOOD came at 9.30 us while
       the onset clamp held VREC at 1.72 V.
     - blocks
     - The comparator's enable delay now runs from PD release, so REFOK
       enables it at once, and the REFOK timer charges through a resistor,
       so its delay no longer follows the core current. The onset clamp's
       diode is shorter, so at -6 dBm it holds VREC at 1.63 V at ss_cold,
       under the 1.65 V bound. The reference core runs at twice its first
       current with shorter PMOS units, so it settles within about 1.5 us
       of the end of its kick and the REFOK timer is shorter. PGOOD now
       comes at 5.10 us (tt) and 6.44 us (ss_cold), and between the two
       at ff_hot, with VREC at 1.497 to 1.633 V (``signoff run``, extracted
       rectifier and limiter). The 5 us aim is missed at every corner. At
       ss_cold the core has no headroom until VREC reaches about 1 V near
       3 us, and at ff_hot the loop still lifts VREC from the onset level
       after REFOK.
     - wakeup bench, rows ``wakeup_time``, ``function`` and
       ``wakeup_threshold``
   * - R13
     - REFOK was a timer. At ff_hot on a 100 us ramp it rose with VREF
       17.9 % low, and after a dip to 0.45 V it stayed latched high while
       VREF collapsed.
     - blocks
     - REFOK rises only above a headroom level on VREC (about 1.04 V) once
       VREF has caught up with the core current, and its timer is emptied
       whenever VREC falls under that level, so every recovery is a fresh
       start. The REFOK edge then still kicked VREF by 1.2 to 1.7 %
       through the drawn limiter, over metal3 trunks that ran the whole
       cell height and a tail boost that stepped in with REFOK. The trunks
       now run only between their own tracks, VREF sits beside VSS alone,
       and the boost ramps in, coming in about 0.7 us after REFOK. VREF
       was within 0.91 % at the REFOK edge on both ramps (ff_hot,
       100 us ramp, where the faster core's larger line sensitivity leaves
       VREF 0.9 % under its final value) and within 0.47 % at the new PGOOD
       edge after a dip (``signoff run`` and ``signoff sim dip`` at the
       three corners, extracted limiter). At the ff_cold crossing it was
       later found 2.05 % off on the 1 us ramp, and the limiter's bias node
       is now charged during the kick and RT lengthened, as the design
       failure notes describe.
     - startup bench, rows ``refok_settled`` and ``refok_settled_cold``; dip bench, rows
       ``dip_single_edge``, ``dip_refok_restart`` and ``dip_vref_settled``
   * - R14
     - The feed-forward capacitor across the divider's top leg
       over-compensated it, so PGOOD rose at VREC 1.378 V in the ff_hot
       wake-up against a static VRISE of 1.466 V.
     - costs margin
     - Every divider leg carries a MIM capacitor with the same C/R,
       counting the resistor ends, the tap switches and the pair. A step
       of VREC in 0.1 us to 30 mV under VRISE gives no edge and a step to
       30 mV over gives exactly one, at every corner. In the ff_hot
       wake-up PGOOD now rises at a mean VREC of 1.433 V against a static
       VRISE of 1.468 V, inside the row's window. The cause of that 35 mV
       was not traced.
     - pgstep bench, rows ``pgstep_below`` and ``pgstep_above``; wakeup
       bench, row ``wakeup_threshold``
   * - R15
     - At ff_hot with 1 uA in the shunt the loop had no crossover, because
       the L = 0.15 shunt idled at 4 to 5 times its design current and
       pushed the OTA's output sink into triode.
     - blocks
     - The shunt and its floor device are both at L = 0.35, so their
       drain effects match and the idle current stays at its ratio. A tail
       boost from a copy of the shunt speeds the loop as the field rises,
       and it is bounded at about 1 uA, because an unbounded boost latched
       the shunt on. The loop bench finds its operating points by a
       power-up transient and reads the loop gain by double injection,
       because ``.op`` landed on false states.
     - loop bench, row ``limiter_stability``; idle bench, row
       ``quiescent``
   * - R16
     - The clamp run ended 1 us after REFOK while VREC still rose
       (30 mV/us at ff_hot on 100 pF), so the maximum from onset was never
       reached.
     - bench blind spot
     - The clamp bench runs until the 20-cycle mean of VREC moves by less
       than 1 mV/us, and the measurement refuses a waveform that is still
       rising or too short to judge. The step cap is 100 ps, the
       reference settles sooner and the loop's tail boost is larger, but a
       run at tt still takes 418 s of CPU on the extracted cells, over the
       3-minute budget, because the loop needs about 7 us after REFOK to
       bring VREC within 1 mV/us of its level.
     - clamp bench, row ``clamp``; measurement tests on the clamp slope
   * - R17
     - The pce bench held its delivered power to nothing, the wakeup bench
       drove PD from an ideal source and had never compared its 1 ns step
       cap, and the loop bench covered only the loaded Norton resistance.
     - costs margin
     - The pce measurement refuses a delivered power more than 0.1 dB off
       -6 dBm. The wakeup bench drives PD through 10 kohm. At tt a 30 ps
       step cap gives PGOOD 0.18 us earlier (5.975 against 6.151 us) and
       VREC at the edge 7 mV higher, for 2.6 times the CPU, which the bench
       table records. The loop bench also runs at 100 kohm, the rectifier
       alone.
     - pce measurement tests, wakeup bench, row
       ``limiter_stability_open``

Findings on the drawn design and the model plan
-----------------------------------------------

The design with the rectifier and limiter drawn and extracted was reviewed
by reading its netlists, benches and stored waveforms and by short runs of
copies of its benches, and the plan for the model was reviewed by reading,
hand calculation and small OpenVAF test modules. The figures of the failing
cases are from those runs. The fixes and their figures are in the design
failure notes, and the rows named here judge them in every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - In a field just too weak for the sensor, PGOOD duty-cycles. At tt a
       Norton feed of 1.70 V behind 100 kohm made PGOOD rise every 14.6 us,
       because closing the switch pulls VREC down by about 0.27 V against
       96 mV of hysteresis, and every rise is a power-on reset of the sensor.
     - costs the user a reset every burst
     - The reference's core mirror units were made 1.44 times larger, which
       cut the sigma of VRISE from about 47 to 41 mV at ss_cold, and VFALL
       was moved down to the edge of its 3-sigma row. The hysteresis went
       from 116 to 129 mV to 137 to 150 mV, and the band from 143, 151 and
       52 mV to 144, 99 and 25 mV of open-circuit level at tt, ss_cold and
       ff_hot (``signoff sim threshold`` and ``signoff sim weakfeed`` on
       the design as merged, extracted rectifier and limiter). VRISE could
       not move up with it, because the model's wake-up at ff_hot reached
       7.89 us at a VRISE of 1.52 V. Removing the band needs about twice the
       hysteresis. The design failure notes give the three tries. The
       datasheet gives the band and the burst length. The rising tap switch now
       closes after the falling one, because the new bench showed a 5 ns
       PGOOD pulse on a slow crossing of VRISE.
     - weakfeed bench, row ``weakfeed_vout`` (least VOUT at any PGOOD fall,
       at least 1.1 V), threshold rows
   * - R19
     - A field step kicks VREF. In the clampstep case at ff_hot (100 pF,
       -6 to 0 dBm, REFOK high) VREF rose from 0.607 to 0.657 V within
       0.2 us of the step and VREC peaked at 1.924 V. Ten fixed-seed
       mismatch samples at 10 pF spread from 1.917 to 1.957 V.
     - blocks (device stress at 1.95 V)
     - The path was found in copies of the clampstep deck: the OTA's tail
       rises with the boost, and the gate-source capacitance of M2 carries
       that charge into VREF (about 70 mV of the 100 mV kick at ff_hot,
       10 pF). Every RC tried at M2's gate slowed the reference or raised
       the peak (0.57 Mohm and 0.1 pF gave 7.65 us of settling at ss_cold),
       so the input is still not isolated, and a buffered copy was not
       tried. A third Miller capacitor (3.7 pF in all) lowered the peak
       instead, to 1.897 to 1.932 V over the ten samples.
     - row ``clamp_step_mismatch`` (ten fixed-seed samples at ff_hot and
       10 pF, every sample at most 1.95 V), row ``clamp_step``, startup and
       dip rows for REFOK
   * - R20
     - At -6 dBm the onset clamp held VREC at 1.319 V (ff_hot) to 1.635 V
       (ss_cold) against VRISE near 1.48 V, so at ff_hot PGOOD waited 2.3 us
       after REFOK for the loop's slow climb, and a clamp run went on 6 to
       7 us past REFOK (418 s of CPU). Before REFOK the Miller capacitors
       lifted the shunt gate, and the limiter took 28 to 55 uA of the
       rectifier's 56 uA near VREC 0.7 V at ss_cold, which stalled the
       wake-up for about 0.2 us.
     - costs margin and CI time
     - A stronger pull-down before REFOK (MPF with 50 kohm in its drain, and
       a capacitor that makes REFOKB follow VREC) cut the limiter's current
       near VREC 0.6 V at ss_cold to 15.5 uA, still over the 1 uA aim, and
       now sets the onset level, 1.591 to 1.610 V over 30 samples at
       ss_cold. The hand-over is still the boost's climb, so PGOOD comes at
       4.78, 5.67 and 6.48 us (tt, ss_cold, ff_hot). The open aims stand in
       the pending list with their attempts.
     - wakeup rows (``wakeup_time``, ``wakeup_threshold``), row
       ``onset_level_mismatch`` (30 fixed-seed samples at ss_cold, at most
       1.65 V), clamp rows, clamp and wakeup CPU in the bench CPU table
   * - R21
     - A limiter model with a first-order lag cannot give the wake-up at
       ff_hot, where VREC climbs from the onset level by the OTA's slew into
       the Miller capacitor. A lag with the loop's own time constant gave
       12.7 to 18 us against 6.31 us on the transistors.
     - blocks the model row
     - The limiter module's shunt gate is a node with the Miller
       capacitance, charged by a slew-limited OTA current with the boost,
       fitted from Norton-fed REFOK steps at the wake-up's plateau current
       and at the 0 dBm current.
     - model bench, row ``model_wakeup_agreement`` (Norton-fed wake-up,
       model minus transistors within 1 us either way)
   * - R22
     - A REFOK delay fitted on the 1 us ramp, which ends at the corner's
       vdd (1.1 V at ss_cold), reads the wake-up's delay 1.7 us long, and
       the model then fails the 8 us row while the transistors meet it.
     - blocks the model row
     - The reference module's headroom level is fitted from the 100 us ramp
       and its timer from a wake-up-shaped ramp (0 to 1.6 V in about 3 us).
       The Norton-fed wake-up is run on both the transistors and the model
       inside the command.
     - model bench, row ``model_wakeup_agreement``
   * - R23
     - The rectifier equations as first written do not start in ngspice.
       The amplitude and the input conductance have no floor at zero carrier,
       and with the reverse leakage inside the input power the input
       conductance turns negative, so 2 us of RF off at VREC 1.5 V
       oscillated at 882 MHz with 82 mV at the pins.
     - blocks the model rows
     - The amplitude has a floor, the input power comes from the forward
       current only, and the reverse leakage is its own current from VREC
       to VSS.
     - model tests (an operating point with the carrier off, a ``uic``
       start from zero, 2 us of RF off at VREC 1.5 V with the pins under
       1 mV)
   * - R24
     - Clamped RF fit points settle with the closed loop's time constant,
       so four of them need 35 to 49 us of RF, 1500 to 3100 s of CPU a
       corner against 300 s for the whole command.
     - costs the CI target
     - The rectifier is fitted alone, with VREC held by a source through
       100 ohm at fixed amplitudes, and a point counts only when two
       successive 20-cycle windows agree to 1 mV and 1 %.
     - model bench CPU in the bench CPU table, rows ``fit_residual_pp``
       and ``fit_residual_mv``
   * - R25
     - The model fault reruns the model command at every corner after the
       main rows, so a 10-minute command would take CI to about 40 minutes.
     - costs the CI target
     - The command takes 126 to 175 s of CPU a corner, and the planted
       fault is a REFOK timer capacitor three times too large, which the
       reference fit reads directly.
     - model bench CPU in the bench CPU table, fault
       ``refok_timer_cap_triple``, CI time
   * - R26
     - With 15 kohm parallel 10 pF on VREC, a rise from -6 to 0 dBm lifts
       VREC to 2.06 V (tt) before the shunt turns on from its floor.
     - blocks (1.95 V rating)
     - None found within the power-down current, listed unmet
     - row ``clamp_rise_loaded``
   * - R27
     - On a 2 mV/us rise through VRISE at ff_hot, the tap changeover turned
       PGOOD back: three edges.
     - costs the user a reset
     - A Schmitt trigger, starved at its foot, between the second stage
       and the output gate
     - rows ``pgood_slow_rise`` and ``pgood_slow_rise_mismatch``
   * - R28
     - The model's PGOOD kept its hysteresis state while gated and pulsed
       at REFOK under its own VRISE: three edges at ff_hot (``signoff sim
       model``, 30 ps step).
     - misleads simulations
     - The state's feedback takes the gated output
     - row ``model_wakeup_edges``

Threshold mismatch budget
-------------------------

The share of each matched group in the spread of VRISE was taken from the
threshold bench's 30 fixed-seed samples. Each sample's deck was run again
with the mismatch of every device outside one group switched off (``mult``
set to 1e12 on those instances, which in the kit's continuous models scales
only the mismatch term). The runs with every group on reproduce the sigma
that ``signoff sim threshold`` prints. They were made with a smaller
second-stage PMOS in the comparator, since put back, whose all-on sigma of
VRISE differs from the final design's by 0.1 mV.
The split was made on the first reference core, with PMOS units of W 1 L 10
at half the present core current. The present core, with W 1.67 L 6 units,
was not split again. Its all-on 3-sigma spread of VRISE is 122 mV at tt and
131 mV at ss_cold (``signoff sim threshold``), against 95 and 103 mV in the
table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 13 13 14

   * - Group
     - Devices
     - 3 sigma, tt
     - 3 sigma, ss_cold
     - Hand estimate (1 sigma, tt)
   * - Reference PMOS mirrors
     - MPA, MPB, MPO (10 um2 units)
     - 90 mV
     - 100 mV
     - 34 mV
   * - of which the core mirror
     - MPA against MPB
     - 87 mV
     - not split
     -
   * - of which the output mirror
     - MPO
     - 35 mV
     - not split
     -
   * - Reference core pair
     - MA (20 um2) against MB (160 um2)
     - 35 mV
     - 35 mV
     - 12.3 mV
   * - Reference resistors
     - RC, RA, RB1, RB2
     - 19 mV
     - 18 mV
     -
   * - Rest of the reference
     - gate drive, cascodes, start-up, REFOK logic
     - 8 mV
     - 8 mV
     -
   * - Comparator
     - every pgood device
     - 26 mV
     - 26 mV
     -
   * - of which the input pair
     - MN1, MN2 (8 um2 each)
     - 16 mV
     - not split
     - 6.6 mV
   * - Divider ratio
     - RDT, RDM, RDB
     - 9 mV
     - 9 mV
     -
   * - All groups on
     -
     - 95 mV
     - 103 mV
     -

The hand estimates take the shift of VRISE for a 1 mV gate offset on each
group from a perturbation run and multiply it by the kit's matching
coefficient. They agree with the sampled sigma (30.1 mV for the mirrors,
11.5 mV for the core pair, 5.5 mV for the comparator pair). The PMOS mirrors
are the largest term, three times the core pair, where the plan's budget had
assumed about 1 mV for the two together. The sample mean of VRISE also sits
18 mV (tt) and 20 mV (ss_cold) under the nominal run, almost all from the
mirror group. The rows still hold, with 3-sigma VRISE from 1.362 to 1.572 V
over the three corners. VFALL splits the same way to within 5 %.
