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
