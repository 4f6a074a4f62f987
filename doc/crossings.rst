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
bounded tail boost in the limiter. A dash means that the run gave no figure.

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
     - (numeric failure)
     - 73.3 %
     - 74.9 %
     - (not settled)
     - 72.6 %
     - (-6.13 dBm)
   * - VREC loaded, at least 1.1 V (pce)
     - (numeric failure)
     - 1.646 V
     - 1.678 V
     - (not settled)
     - 1.669 V
     - (-6.13 dBm)
   * - Phase margin, at least 45 deg (loop, 10 points)
     - 85.7 to 103.9 deg
     - 88.3 to 146.5 deg
     - 85.8 to 104.5 deg
     - 85.5 to 104.0 deg, 100 uA has no figure
     - 85.2 to 104.2 deg
     - 89.0 to 157.8 deg
   * - Reference settling, at most 5 us (startup, 1 us ramp)
     - 4.45 us
     - 3.44 us
     - 3.97 us
     - 2.58 us
     - 5.09 us, missed
     - 4.52 us
   * - VREF error at REFOK, at most 1 % (startup, 1 us ramp)
     - 3.84 %, missed
     - 1.14 %, missed
     - 0.08 %
     - 3.45 %, missed
     - 1.37 %, missed
     - 2.36 %, missed
   * - VREF error at REFOK, at most 1 % (startup, 100 us ramp)
     - 0.13 %
     - 0.24 %
     - 0.29 %
     - 0.03 %
     - 0.23 %
     - 0.09 %
   * - VRISE, 1.25 to 1.65 V (threshold)
     - 1.489 V
     - 1.478 V
     - 1.523 V
     - 1.444 V
     - 1.524 V
     - 1.441 V
   * - Hysteresis, at least 50 mV (threshold)
     - 163 mV
     - 148 mV
     - 165 mV
     - 148 mV
     - 156 mV
     - 154 mV
   * - VFALL, at least 1.2 V (threshold)
     - 1.327 V
     - 1.330 V
     - 1.358 V
     - 1.296 V
     - 1.368 V
     - 1.287 V
   * - VOUT at PGOOD fall, at least 1.1 V (brownout, 20 pF)
     - 1.229 V
     - 1.230 V
     - 1.258 V
     - 1.203 V
     - 1.272 V
     - 1.188 V
   * - Same, 100 pF
     - 1.310 V
     - 1.311 V
     - 1.339 V
     - 1.279 V
     - 1.349 V
     - 1.273 V

The make target took 53 minutes of CPU (18 minutes on three cores).

Misses
------

Every miss below stands in ``signoff/pending`` under a ``crossing-`` key with
its figure.

The pce bench fails at three crossings, and each failure is in the bench's
start rather than a measured PCE under 30 %. The bench starts VREC at 1.70 V
from ``.ic`` values, and at ff_cold the limiter's own level (VREF times the
divider ratio, about 1.72 V) is so close that the operating point before
the first step leaves the OTA's output high. The shunt then pulls VREC to
1.29 V in trial 1, and trial 2 ends with the storage capacitor still
carrying 3.2 % of the load current, which the measurement refuses. At
ff_high_passives the two-trial secant lands at -6.13 dBm, which the
measurement refuses as more than 0.1 dB off. At ss_cold_high the operating
point of trial 2 diverges and ngspice stops on a model expression. Note
that the small margin between the loaded VREC (1.65 to 1.70 V) and the
limiter's level at the fast corners is also a design concern, because ripple
peaks can reach the limiter there.

The REFOK edge kicks VREF through the drawn limiter, as the design failure
notes describe for the main corners, and on the 1 us ramp that kick is larger
at most crossings (up to 3.84 % at ss_cold_high). On the 100 us ramp every
crossing holds. The same kick delays the 1 % settling at ss_low_passives to
5.09 us.

The loop bench gives no figure at ff_cold with 100 uA in the shunt, at
both storage capacitors: the operating point is found (VREC 1.695 V, shunt
102 uA), but the loop gain at 10 Hz does not read as negative feedback. This
was not traced further.

Earlier run
-----------

Before the limiter's tail boost was bounded, the same crossings showed a
second operating point of the limiter. At ff_cold the pce bench's first
operating point held the shunt gate at 1.23 V with both input devices in
triode, and VREC fell from 1.70 to 0.90 V within 10 ns and stayed there.
The loop bench gave no figure at 30 of its 60 crossing points, most of them
at ss_hot and ff_cold. The boost is now capped at about 1 uA, and the loop
bench finds its operating points by a power-up transient. The pce figures at
ss_hot, ff_hot_low and ss_low_passives were within 0.7 points of this run,
and threshold and brownout were met at every crossing in both runs.
