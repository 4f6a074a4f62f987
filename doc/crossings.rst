Crossings
=========

The specification's three corners pair the slow process with the low rail
and cold, and the fast process with the high rail and heat. The ranges also
allow the crossings below, so each block's shortest bench is run there once,
outside CI. You start them with ``make crossings``, which runs ``signoff sim``
on ``signoff/crossings/crossings.toml`` with mismatch off, and leaves the runs
in ``build/crossings/``.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 14

   * - Crossing
     - Process
     - Rail
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.95 V
     - 0 C
     - high
   * - ff_hot_low
     - ff
     - 1.1 V
     - 70 C
     - low
   * - ss_hot
     - ss
     - 1.1 V
     - 70 C
     - high
   * - ff_cold
     - ff
     - 1.95 V
     - 0 C
     - low
   * - ss_low_passives
     - ss
     - 1.1 V
     - 0 C
     - low
   * - ff_high_passives
     - ff
     - 1.95 V
     - 70 C
     - high

No block is fed from the corner's rail, because VREC is made by the
rectifier or set by each bench, so the rail column only names the crossing.

The rectifier and limiter are simulated from their extracted layouts, and
the reference, power-good comparator and load switch from their schematics.
The rows are the specification's limits for each bench.

Results
-------

The figures below are from one ``make crossings`` on the design with the
shorter onset diode and the sooner boost in the limiter. A dash means that
the run gave no figure.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row (bench)
     - ss_cold_high
     - ff_hot_low
     - ss_hot
     - ff_cold
     - ss_low_passives
     - ff_high_passives
   * - PCE, at least 30 % (pce)
     - 72.8 %
     - 73.3 %
     - 74.9 %
     - (not settled)
     - 72.6 %
     - (-6.12 dBm)
   * - VREC loaded, at least 1.1 V (pce)
     - 1.665 V
     - 1.646 V
     - 1.678 V
     - (not settled)
     - 1.669 V
     - (-6.12 dBm)
   * - Phase margin, at least 45 deg (loop, 10 points)
     - 86.3 to 102.6 deg
     - 89.4 to 155.3 deg
     - 86.4 to 104.2 deg
     - 86.2 to 104.5 deg, 100 uA has no figure
     - 85.7 to 103.5 deg
     - 90.2 to 121.7 deg, 1 uA has no figure
   * - Reference settling, at most 5 us (startup, 1 us ramp)
     - 4.49 us
     - 3.28 us
     - 3.61 us
     - 3.46 us
     - 5.07 us, missed
     - 5.74 us, missed
   * - VREF error at REFOK, at most 1 % (startup, 1 us ramp)
     - 0.36 %
     - 0.92 %
     - 0.24 %
     - 0.85 %
     - 1.52 %, missed
     - 0.17 %
   * - VREF error at REFOK, at most 1 % (startup, 100 us ramp)
     - 0.49 %
     - 0.13 %
     - 0.12 %
     - 0.42 %
     - 0.10 %
     - 0.32 %
   * - VRISE, 1.25 to 1.65 V (threshold)
     - 1.488 V
     - 1.477 V
     - 1.522 V
     - 1.442 V
     - 1.523 V
     - 1.440 V
   * - Hysteresis, at least 50 mV (threshold)
     - 160 mV
     - 146 mV
     - 162 mV
     - 146 mV
     - 154 mV
     - 151 mV
   * - VFALL, at least 1.2 V (threshold)
     - 1.328 V
     - 1.331 V
     - 1.360 V
     - 1.297 V
     - 1.369 V
     - 1.288 V
   * - VOUT at PGOOD fall, at least 1.1 V (brownout, 20 pF)
     - 1.237 V
     - 1.237 V
     - 1.265 V
     - 1.209 V
     - 1.279 V
     - 1.196 V
   * - Same, 100 pF
     - 1.317 V
     - 1.312 V
     - 1.342 V
     - 1.281 V
     - 1.351 V
     - 1.272 V

The make target ran on four cores, beside other runs, and took about
27 minutes.

Misses
------

Every miss below stands in ``signoff/pending`` under a ``crossing-`` key with
its figure.

The pce bench gives no figure at two crossings, and neither is a measured
PCE under 30 %. At ff_cold the bench's start from VREC 1.70 V is so close to
the limiter's own level (about 1.72 V) that trial 2 ends with the storage
capacitor still carrying 2.9 % of the load current, which the measurement
refuses. At ff_high_passives the two-trial secant lands at -6.12 dBm, which
the measurement refuses as more than 0.1 dB off. Note that the small margin
between the loaded VREC (1.65 to 1.70 V) and the limiter's level at the fast
corners is also a design concern, because ripple peaks can reach the limiter
there.

On the 1 us ramp the reference misses at the two passive crossings. At
ss_low_passives VREF is 1.52 % off when REFOK rises and settles to 1 % in
5.07 us, and at ff_high_passives it settles in 5.74 us with REFOK itself
within 0.17 %. The late settling at ff_high_passives was not traced. On the
100 us ramp every crossing holds.

The loop bench gives no figure at ff_cold with 100 uA in the shunt, at both
storage capacitors, because the loop gain at 10 Hz does not read as negative
feedback, as in the earlier run. At ff_high_passives with 1 uA, at both
capacitors, the operating point is found (VREC 1.680 V, shunt 1.009 uA) but
the loop gain stays under 0 dB, so there is no crossover to read a margin
at. Neither case was traced further.

Rerun on the faster reference and the larger tail boost
-------------------------------------------------------

After the reference was made faster and the limiter's tail boost larger,
three benches were run again at the crossings where they had missed or
where the old boost had latched, with ``signoff sim`` on the crossings
configuration. The rest of ``make crossings`` was not rerun.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Bench
     - Crossings
     - Result
   * - loop
     - ff_cold, ss_hot
     - every point gives a margin, 84.5 to 108.8 deg at ff_cold (which had
       no figure at 100 uA before) and 84.8 to 106.7 deg at ss_hot
   * - loop
     - ff_high_passives
     - 87.2 to 120.9 deg, and no figure at 1 uA on either capacitor,
       because the loop gain stays under 0 dB, as before
   * - pce
     - ff_cold, ss_hot, ff_high_passives
     - 75.8 % at ff_cold (no figure before), 74.8 % at ss_hot, and no
       figure at ff_high_passives, where trial 2 lands at -6.13 dBm
   * - startup
     - all six
     - the passive crossings now hold (VREF 0.22 % and 0.09 % off at
       REFOK on the 1 us ramp, settling in 4.03 and 4.16 us), but at
       ff_cold REFOK rises with VREF 1.93 % off on the 1 us ramp, and
       ss_cold_high gives 0.96 %
   * - startup
     - all six, after MLK and the longer REFOK timer
     - ff_cold now gives 0.34 % on the 1 us ramp (2.05 % just before the
       change) and 0.88 % on the 100 us ramp, settling in 3.08 us; the
       other crossings give 0.02 to 0.27 % (1 us) and 0.18 to 0.89 %
       (100 us); ss_cold_high now settles in 5.23 us (4.64 us before), read
       at the limiter's boost kick after REFOK

The ff_cold miss and its fix are described in Design failures, under
"REFOK before VREF has settled at ff and 0 C". The last row comes from ``signoff
sim signoff/crossings/crossings.toml startup --corner CROSSING --samples
0``, one crossing at a time. The other benches were not rerun after that
change.

Earlier runs
------------

The run before this one was made on the design with the bounded tail boost
and before the limiter's trunks were shortened. The pce bench then also
failed at ss_cold_high (trial 2's operating point diverged), the REFOK edge
kicked VREF by 1.14 to 3.84 % on the 1 us ramp at five crossings, and the
reference settled in 5.09 us at ss_low_passives. The loop bench found the
same two ff_cold points without a figure and none at ff_high_passives.

Before the limiter's tail boost was bounded, the same crossings showed a
second operating point of the limiter. At ff_cold the pce bench's first
operating point held the shunt gate at 1.23 V with both input devices in
triode, and VREC fell from 1.70 to 0.90 V within 10 ns and stayed there.
The loop bench gave no figure at 30 of its 60 crossing points, most of them
at ss_hot and ff_cold. The boost is now capped at about 1 uA, and the loop
bench finds its operating points by a power-up transient. Threshold and
brownout were met at every crossing in every run.
