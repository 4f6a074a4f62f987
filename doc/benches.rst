Bench CPU times
===============

Every bench must finish a run within 3 minutes of CPU time, so that the whole
sign-off run fits the CI budget of 30 minutes on 8 cores. The table gives
the user CPU time of ``signoff sim signoff/ilmrect.toml BENCH --corner C``
divided by the number of runs at that corner, with the post script
included. Each ngspice run uses one thread. The rectifier and limiter are
simulated from their extracted layouts, and the reference, power-good
comparator and load switch from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Bench
     - Runs a corner
     - CPU a run
     - What sets the time
   * - pce
     - 1
     - 27 to 35 s, extracted
     - a trial of 100 RF cycles and a trial of 350, from ``.ic`` values,
       with the step capped at 30 ps
   * - clamp
     - 4
     - 634 s (tt, 10 pF, PD low), extracted, over the budget
     - RF from onset at a 100 ps step cap until VREC stops rising, at least
       0.75 us and at most 15 us after REFOK; at tt REFOK rises at 2.6 us
       and the loop needs another 9.2 us to lift VREC from the onset-clamp
       level (1.64 V) to within 1 mV/us of its own (1.76 V)
   * - loop
     - 20
     - 39 s (tt), 44 s (ss_cold), 46 s (ff_hot), extracted limiter
     - two to eight operating points, each a power-up transient of 600 us
       plus four storage time constants, and two AC sweeps
   * - threshold
     - 31
     - 5.3 s
     - a slow VREC triangle with the RF idle; 30 mismatch samples and the
       nominal run (163 s a corner)
   * - startup
     - 2
     - 9.3 to 10 s
     - a ramp and 25 us of settling with the RF idle
   * - idle
     - 1 or 2
     - 20 s (tt, two runs), extracted
     - 120 us with the RF idle; the enabled current is read from 60 to
       80 us, well after the shunt gate has settled (about 30 us in a scratch
       run at tt)
   * - wakeup
     - 1
     - 328 s (ss_cold), over the budget
     - RF from onset at a 1 ns step until 1.5 us after PGOOD rises; PGOOD
       rises at 4.8 us (tt), 5.7 us (ss_cold) and 6.5 us (ff_hot); the RF
       is simulated on the extracted rectifier and limiter
   * - clampstep
     - 2, or 10 at ff_hot
     - 28 to 38 s, extracted
     - starts at 1.5 V from ``.ic`` values with REFOK high and runs 0.2 to
       0.6 us past the step; ten mismatch samples at ff_hot on 10 pF
   * - onset
     - 30 at ss_cold
     - 5.0 s, extracted
     - a Norton feed from zero with the RF idle, until REFOK rises (about
       6 us at ss_cold)
   * - pgstart
     - 1
     - 6.6 to 6.9 s
     - VREC held between the thresholds with the RF idle
   * - brownout
     - 2
     - 11 to 12 s
     - a Norton feed that stops, with the RF idle
   * - pdmodes
     - 2
     - 13 s
     - a Norton feed with PD open or driven from VOUT
   * - dip
     - 2
     - 12 to 13 s
     - VREC held, dipped to 0.45 V for 30 us and brought back, RF idle
   * - pgstep
     - 1
     - 11.5 to 12.5 s
     - a slow ramp to find VRISE, then the two steps, in one deck

The rows of threshold, startup, idle, wakeup, clampstep, pgstart, brownout,
pdmodes, dip and pgstep were retaken at the three corners (idle at tt) after the
reference was made faster, with each ``signoff sim`` on one core (``-j 1``)
while other simulations shared the machine. They include the extraction
that each ``signoff sim`` makes first. The wakeup runs end about 1.1 to
1.4 us sooner than before, but their CPU time did not fall below the
budget.

The rows of a whole ``signoff run signoff/ilmrect.toml`` took 1660 s on the
8 cores, with the rectifier and limiter extracted, so the whole CI stays
well inside its 120 minutes but over its 30-minute aim.

The clamp and wakeup runs were retaken on the limiter with the new onset
pull-down and the larger Miller capacitor, as one clamp run (``signoff sim
clamp --corner tt --at cstore=10p --at pd=0 -j 1``) and one wakeup run
(``signoff sim wakeup --corner ss_cold -j 1``) side by side, while other
simulations shared the machine. The clamp run at tt rose from 418 s to
634 s, because the onset clamp now holds VREC at 1.64 V at 0 dBm, lower
than before, and the loop lifts it at the plain boost's rate. With the
faster boost that the design failure notes describe, the same run took
356 s and a wakeup run at tt 188 s, and the clamp runs at ss_cold about
160 s, because there the onset level lay above the loop's.

The clamp bench caps its step at 100 ps. The same tt run (10 pF, PD low)
with a 30 ps cap gave a peak of 1.7447 V against 1.7457 V and 0.72 dBm
delivered against 0.60 dBm, for 1012 s of CPU against 499 s (``signoff sim
clamp --corner tt -j 1``, extracted rectifier and limiter). Both runs end
about 13 us after onset, 9 us of it after REFOK, because the loop lifts VREC
from the onset-clamp level slowly. On the present design, with the faster
reference and the larger tail boost, the tt run takes 418 s and ends at
10 us, 7.2 us after REFOK (``signoff sim clamp --corner tt -j 1``, beside
other runs).

The wakeup bench caps its step at 1 ns. A scratch copy of the tt deck with
a 30 ps cap, the pce bench's, gave PGOOD at 5.975 us against 6.151 us and
VREC at the edge 7 mV higher (1.6119 against 1.6052 V), for 630 s of CPU
against 244 s. The 1 ns cap therefore reads the wake-up time about 3 % late,
on the safe side of the 8 us row, and is kept.

The whole-macro RF benches (pce, clamp, wakeup) dominate. The wake-up run
starts with uic from zero, since its figure is the time from onset, and
the clamp run starts from onset for the same reason. The pce bench needs
no search beyond its second trial, because the first trial's delivered
power sets the second trial's amplitude by a secant on amplitude squared.
At two of the crossings that is not enough, as the crossings page records.
