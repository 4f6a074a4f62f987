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

The figures below are from one whole ``make crossings`` on commit 2a38aaa,
which has the circuits of the final design: the reference with its larger
mirror units, the limiter's bias node charged during the kick and the
longer REFOK timer, and the power-good divider with the 91 um step. The
later commits change the pce deck only by a settling trial that runs when
its ``settle`` parameter is set, which these runs leave at zero. The make
target ran on four cores beside a whole sign-off run and the PCE curve,
and took 65 minutes (145 minutes of CPU).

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
     - 72.64 %
     - 73.10 %
     - 74.78 %
     - 75.79 %
     - 72.40 %
     - 73.22 %
   * - VREC loaded, at least 1.1 V (pce)
     - 1.663 V
     - 1.644 V
     - 1.676 V
     - 1.693 V
     - 1.666 V
     - 1.661 V
   * - Phase margin, at least 45 deg (loop, 10 points)
     - 86.1 to 105.1 deg
     - 87.5 to 146.3 deg
     - 86.1 to 106.6 deg
     - 85.7 to 111.2 deg
     - 85.5 to 105.8 deg
     - 88.2 to 166.0 deg
   * - Reference settling, at most 5 us (startup, 1 us ramp)
     - 5.12 us, missed
     - 1.93 us
     - 3.37 us
     - 3.02 us
     - 4.09 us
     - 4.66 us
   * - VREF error at REFOK, at most 1 % (startup, 1 us ramp)
     - 0.23 %
     - 0.21 %
     - 0.23 %
     - 0.65 %
     - 0.31 %
     - 0.08 %
   * - VREF error at REFOK, at most 1 % (startup, 100 us ramp)
     - 0.82 %
     - 0.14 %
     - 0.18 %
     - 0.77 %
     - 0.19 %
     - 0.69 %
   * - VRISE, 1.25 to 1.65 V (threshold, 25 mV/us VREC triangle, comparator's delay included)
     - 1.492 V
     - 1.483 V
     - 1.521 V
     - 1.452 V
     - 1.530 V
     - 1.442 V
   * - Hysteresis, at least 50 mV (threshold, same triangle)
     - 150 mV
     - 137 mV
     - 152 mV
     - 136 mV
     - 145 mV
     - 141 mV
   * - VFALL, at least 1.2 V (threshold, same triangle)
     - 1.342 V
     - 1.346 V
     - 1.370 V
     - 1.316 V
     - 1.386 V
     - 1.301 V
   * - VOUT at PGOOD fall, at least 1.1 V (brownout, 20 pF)
     - 1.253 V
     - 1.250 V
     - 1.275 V
     - 1.226 V
     - 1.296 V
     - 1.208 V
   * - Same, 100 pF
     - 1.325 V
     - 1.326 V
     - 1.351 V
     - 1.298 V
     - 1.368 V
     - 1.283 V

Every bench now gives a figure at every crossing. The threshold bench
sweeps VREC with the RF idle, so ss_cold_high and ff_hot_low repeat the
main configuration's ss_cold and ff_hot there.

Misses
------

One row is missed, and it stands in ``signoff/pending`` under the key
``crossing-settling`` with its figure. At ss_cold_high the reference
settles to 1 % in 5.12 us on the 1 us ramp. VREF is within 0.23 % when
REFOK rises, and the late figure is read at the kick that the limiter's
boost gives VREF about 1.5 us after REFOK, when the boost comes in. That is
the open VREF isolation of the limiter, which the design failure notes
follow through four tries.

The two points that gave no figure in the runs before this one now do. At
ff_high_passives the pce bench's third trial lands at -6.00 dBm, and the
loop bench gives 166.0 deg at 1 uA on both storage capacitors. A doubled
floor had fixed the 1 uA point in a separate try, which was taken back for
its clamp step, and the run above was made without it, so the 1 uA point
moved with the reference's changes. Why it moved was not traced.

Earlier rerun on the faster reference and the larger tail boost
---------------------------------------------------------------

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

The whole ``make crossings`` before the one above was made on the design
with the shorter onset diode and the sooner boost in the limiter. The pce
bench gave no figure at ff_cold, where trial 2 had not settled, and at
ff_high_passives, where it landed at -6.12 dBm. The loop bench gave no
figure at ff_cold with 100 uA and at ff_high_passives with 1 uA. On the
1 us ramp the reference settled in 5.07 us at ss_low_passives, with VREF
1.52 % off at REFOK, and in 5.74 us at ff_high_passives.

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
