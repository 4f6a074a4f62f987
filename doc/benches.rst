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
       with the step capped at 30 ps, and a third trial of 350 cycles
       when the second lands more than 0.1 dB off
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
       rises at 5.3 us (tt), 6.3 us (ss_cold) and 6.8 us (ff_hot) with the
       longer REFOK timer (213, 285 and 283 s of CPU); the RF is simulated
       on the extracted rectifier and limiter
   * - clampstep
     - 2, or 10 at ff_hot
     - 28 to 38 s, extracted
     - starts at 1.5 V from ``.ic`` values with REFOK high and runs 0.2 to
       0.6 us past the step; ten mismatch samples at ff_hot on 10 pF
   * - clampload
     - 2
     - about 750 s to 3 us past the rise, extracted, over the budget
     - 20 us of Norton-fed settling with the RF idle, a 200 ns trial of the
       -6 dBm amplitude, then RF at a 30 ps step cap to 1 us past the rise;
       the loop pulls VREC down from its peak at about 0.07 V/us, and is
       still falling there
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
   * - pgslow
     - 3, and 30 at ff_hot
     - about 120 s (ff_hot), extracted
     - a 15 mV/us ramp to find VRISE, then a 2 mV/us climb through it at a
       1 ns step cap, in one deck
   * - weakfeed
     - 1
     - 65 s (tt), extracted
     - 400 us of a swept Norton feed with the RF idle, at a 10 ns step cap
   * - model
     - 1 command of about 30 runs
     - 126 to 175 s a corner in all, extracted, as the model bench below gives
     - the transistor PCE run of the whole macro (30 to 37 s), the block
       runs, the rectifier's fit (23 to 55 s of Python) and the wake-up
       runs

The rows of threshold, startup, idle, wakeup, clampstep, pgstart, brownout,
pdmodes, dip and pgstep were retaken at the three corners (idle at tt) after the
reference was made faster, with each ``signoff sim`` on one core (``-j 1``)
while other simulations shared the machine. They include the extraction
that each ``signoff sim`` makes first. The wakeup runs end about 1.1 to
1.4 us sooner than before, but their CPU time did not fall below the
budget.

The whole ``.ci/run`` on a fresh clone of commit f5dafc3, with an empty
HOME, took 26.6 minutes on 8 cores, inside the 30-minute aim. Of its
``signoff run signoff/ilmrect.toml``, the rows took 1330 s and the two
planted faults 229 s, with the rectifier and limiter extracted. The clamp
runs at tt set the length of the row phase. In the same run the model
command took 160, 174 and 141 s of CPU (tt, ss_cold, ff_hot, ngspice and
Python together), and its rerun under the model fault 216, 224 and 192 s.
A second ``.ci/run`` on a fresh clone of commit c21bfbc, which shares the
fits' helpers and changes no figure, took 30.5 minutes, just over the aim,
with 1606 s for the rows and 192 s for the faults. The same rows and
faults passed. Which runs took the extra 276 s of the row phase was not
traced.
The ``.ci/run`` on a fresh clone of commit 8db9117, with the final
circuits, took about 40 minutes on 8 cores, over the 30-minute aim, with
2178 s for the rows and 217 s for the faults of
``signoff run signoff/ilmrect.toml``. The landing CI run on b37c9b8,
which has the same circuits, took 2998 s in all, of which its rows took
2689 s and its faults 248 s. Since the timed runs above, the REFOK timer was lengthened and the
model's wake-up decks were made to run 3 us past PGOOD; how much of the
added time each change took was not traced. A second ``.ci/run`` on a
fresh clone of a937fbe, which changes only documents, took about 27
minutes, inside the aim, with 1337 s for the rows and 222 s for the
faults, and the same verdicts. Why the row phase of the same circuits
took 1337 s in one run and 2178 s in the other, both on an otherwise idle
machine, was not traced.

The clampload figure is the mean of six runs side by side (``signoff sim
clampload`` at the three corners, on a first version of the deck that ran
to 3 us past the rise). The ``.ci/run`` on a fresh clone of 2092a12, whose
deck also ran to 3 us, ran on a slower machine: every run there took three
to five times the CPU given here, the row phase took 99 minutes, and the
clampload runs took 5025 s together. The deck now stops 1 us past the rise, which
cuts its RF after the rise by about half and leaves both peaks as they
were (2.0594 V at tt on the ten-cycle rise in both decks, extracted
rectifier and limiter).

The ``.ci/run`` on a fresh clone of 2bf8852, the first with the pgslow
bench, took 77 minutes on 8 cores, with 4212 s for the rows and 361 s for
the faults of ``signoff run signoff/ilmrect.toml``. The clamp runs at tt
had passed 17 minutes of CPU each while still running there, against the
634 s of the table. The CPU time of the pgslow runs in that run was not
read; the table's figure is from one ``signoff sim`` run at ff_hot.
The ``.ci/run`` on a fresh clone of 1196860, with the model's RF wake-up
at a 30 ps step, took 78 minutes, with 3952 s for the rows and 342 s for
the faults, and the one on a0e28db 79 minutes (4230 s and 429 s).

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
the clamp run starts from onset for the same reason. The pce bench's first
trial's delivered power sets the second trial's amplitude by a secant on
amplitude squared. When the second trial still lands more than 0.1 dB off
the target, a third trial starts from the second trial's currents, with
the amplitude stepped along the power law through the first two trials.
At tt, ss_cold and ff_hot the third trial does not run at -6 dBm, and a
``signoff sim`` run takes 50 s of CPU at ss_cold and ff_hot and 40 s at tt
(the whole ``signoff sim`` process, with the extraction, the kit's parsing
and the post script). At the
ff_high_passives crossing it runs, because the second trial ends at
-6.13 dBm, and the run takes 67 s.

PCE curve
---------

``make curve`` runs the pce bench at tt at -15, -10, -6, -3 and 0 dBm
delivered (``signoff sim signoff/ilmrect.toml pce --corner tt --at
pdbm=P -j 1``), up to ``CURVE_CORES`` at once (all cores by default), into
``build/curve/``. It writes ``doc/curve.csv``, whose first line names the
commit and the date of the run, with the columns below. A point that gives
no figure is written with its reason and makes the target fail after every
point is written. CI does not run it.

At -3 and 0 dBm the limiter clamps VREC, and its loop needs several
microseconds to pull VREC down to its own level after the bench's start at
1.75 V (time constants of about 4.9 us at -3 dBm and 2.4 us at 0 dBm at
tt). These two points therefore add ``--at settle=17u`` and ``--at
settle=12u``. With ``settle`` above zero the deck always runs trial 3, for
that long instead of 350 cycles, keeps only its last 1.2 us, and aims it
0.05 dB above the target, because the delivered power falls by 0.07 to
0.11 dB while VREC comes down. The measurement then also requires the
20-cycle mean of VREC to agree within 1 mV with the one 1 us earlier, and a
point that has not settled is a miss. The deck's default of 0 leaves the
-6 dBm bench as it was. A settling trial costs about 70 to 85 s of CPU a
microsecond on an idle machine, so the two points take about 15 and 21
minutes of CPU. The pce bench allows an hour a run (``minutes = 60`` in the
configuration), which the -3 dBm point still exceeded once beside a whole
sign-off run. ``make curve CURVE_POINTS=-3`` then runs that point alone and
reads the others from their runs under ``build/curve/``, and the CSV's first
line says so. The committed curve was made that way: -15, -10, -6 and 0 dBm
on commit 01d24a5 (2404 s of CPU together) and -3 dBm on b2f3c57 (1790 s),
whose circuits, benches and configuration are the same.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - ``dbm``
     - delivered power in dBm over the last 20 RF cycles, or the target for
       a point without a figure
   * - ``pce_pct``
     - PCE into 15 kohm parallel 10 pF, in %
   * - ``vrec_v``
     - loaded VREC in V
   * - ``note``
     - the reason a point gave no figure, otherwise empty

Model bench
-----------

The model bench is one command, ``python3 -m ilmrect.model``, which
signoff runs once a corner. It fits the five Verilog-A leaves from runs of
the transistor cells at that corner, writes their ``.model`` cards into the
run folder, and then runs the model top level ``ilmrect_model``. It prints
every figure and every fitted parameter as ``name = number`` and exits
non-zero when a run, a settling test or a fit fails. This section covers the
rectifier's fit, the PCE comparison and the PCE curve. The block fits and
the wake-up runs are described with the block modules.

The rectifier is fitted from the extracted rectifier alone, behind the
shared RF source (100 ohm differential, 140 nH a side with Q = 30), at four
fixed open-circuit amplitudes. VREC is held at each point by a source
through 100 ohm. All twelve points run in one deck of 120 RF cycles, started
from ``.ic`` values near the stage nodes' cycle means.

.. list-table::
   :header-rows: 1
   :widths: 14 20 30 36

   * - Points
     - Source amplitude
     - Delivered at tt (transistor points)
     - VREC held
   * - m15
     - 0.215 V
     - -15.2 to -15.0 dBm
     - 0.5, 1.0 and 1.5 V
   * - m10
     - 0.43 V
     - -10.0 to -9.2 dBm
     - 0.5, 1.15 and 1.8 V
   * - m3
     - 1.28 V
     - -3.9 to -3.0 dBm
     - 0.5, 1.15 and 1.8 V
   * - 0
     - 2.03 V
     - -1.3 to -0.5 dBm
     - 0.5, 1.15 and 1.8 V

The weakest drive stops at 1.5 V, because in a scratch run of the extracted
rectifier at ff_hot its net current at 1.8 V was negative (-5.7 uA) and
still moving by 5 % between the last two windows of 100 cycles. A point counts only when its last two 20-cycle windows agree to
1 mV of VREC and 1 % of the output current, and a point that has not settled
or delivers no current fails the command. The comparison point (-6 dBm
delivered into 15 kohm parallel 10 pF) is not among the fit points.

The fit is a least-squares fit in NumPy. It starts from the current at the
measured pin amplitude, then fits every parameter behind the same source at
the same held VREC, on the two residuals below and on the pin amplitude
within 5 %. The phasor solution of the source in that step misses a
transient run by up to 1 % of pin amplitude, so the fitted model is run at
the twelve points, each point's gain is corrected from that run, and the
step is repeated three times. The residuals that the bench prints come from
the last run of the fitted module, not from the fit's own equations.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - ``fit_NAME_pp``
     - model PCE minus transistor PCE at point NAME, each taken as VREC
       times the output current over the delivered power, with the same
       source amplitude and the same held VREC
   * - ``fit_NAME_mv``
     - the VREC error the model would make at point NAME if the hold were
       replaced by the load R_L that gives the point (VREC over the
       transistors' current): the model's output current minus the
       transistors' at the held VREC, times R_L in parallel with R_cl, where
       R_cl is the transistors' output resistance behind the source, taken
       from the slope of current against VREC between the neighbouring
       levels of the same amplitude
   * - ``fit_residual_pp``, ``fit_residual_mv``
     - the largest magnitude of the two figures above over the twelve
       points, which the project rows hold to 2 points and 20 mV at every
       corner

The comparison point runs ``bench/pce.spice`` itself, with its includes
replaced by the corner's header and cells, so the transistor figure
``pce_tran_pct`` is the whole macro with the extracted rectifier and
limiter, and ``pce_model_pct`` is ``ilmrect_model`` with the fitted cards.
Both keep the bench's two trials and its sensor load on VOUT with PD held
low through 10 kohm, so each closes its own switch onto the same load, and
both are measured by ``ilmrect.measure``'s ``pce``, with its 0.1 dB and
1 % settling rules. ``pce_err_pp`` is the magnitude of their difference.
The curve ``pce_m15_pct`` to ``pce_0_pct`` runs the same deck on the model
at -15 to 0 dBm delivered, through the deck's ``pdbm`` parameter, and
``vrec_m15_v`` to ``vrec_0_v`` give the loaded VREC of each point. The
deck scales its first trial's amplitude from 0.76 V by the square root of
the power, and starts every trial with VREC at most at 1.75 V, so that a
first trial held by the limiter does not start the next one above the
limiter's level. A curve point that misses its delivered power or has not
settled is run again from its own last trial, up to three times. The
comparison point is never run again. The -3 and 0 dBm points run the deck
with a settling trial of 20 us (``settle``, as for the PCE curve above),
because with 10 us the model's VREC still moved by 1.39 mV over the last
1 us at -3 dBm (tt). With it, ``signoff sim signoff/ilmrect.toml model
--corner tt --out build/runs/model_tt3`` on commit b6ce217 gave 40.75 % at
1.7551 V (-3 dBm) and 20.67 % at 1.7588 V (0 dBm) on the model, against
43.35 % at 1.806 V and 22.88 % at 1.853 V without the settling trial, and the
same ``pce_err_pp`` (0.20). The other curve points did not change. The two
settling runs took 21.5 and 20.6 s of CPU, and the whole command 284 s
(``/usr/bin/time`` around ``signoff sim``, on a machine shared with other
simulations, where the transistor PCE run alone took 53 s).

The table gives the figures of the model bench of the present design, from
``signoff sim signoff/ilmrect.toml model --corner C --out
build/runs/model_C``, with the rectifier and limiter extracted and the other
cells from their schematics. The PCE figures marked model come from the
module fitted in the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``pce_tran_pct`` (transistors)
     - 75.48
     - 72.68
     - 73.13
   * - ``pce_model_pct`` (model)
     - 75.68
     - 72.57
     - 72.48
   * - ``pce_err_pp``
     - 0.20
     - 0.11
     - 0.65
   * - ``pce_m15_pct`` to ``pce_0_pct`` (model)
     - 22.7, 38.5, 58.5, 75.7, 43.8, 22.9
     - 19.0, 32.7, 48.4, 72.6, 47.3, 24.9
     - 28.2, 47.9, 67.8, 72.5, 47.4, 24.8
   * - ``fit_residual_pp``
     - 0.44
     - 0.84
     - 1.79
   * - ``fit_residual_mv``
     - 8.0
     - 9.0
     - 15.1

At -3 and 0 dBm the limiter holds VREC near 1.8 V and sinks the rest of the
output current, so the PCE into 15 kohm falls.

CPU time of the rectifier's part of the same runs, which ran two at a time:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - fit points, 12 in one deck (ngspice)
     - 10.0 s
     - 10.4 s
     - 9.2 s
   * - fitted module at the points, 4 runs (ngspice)
     - 1.2 s
     - 1.1 s
     - 1.1 s
   * - fit (Python)
     - 48.2 s
     - 54.6 s
     - 22.5 s
   * - transistor PCE, whole macro (ngspice)
     - 36.8 s
     - 34.1 s
     - 30.4 s
   * - model PCE, comparison point and curve (ngspice)
     - 6.6 s
     - 6.3 s
     - 5.9 s
   * - rectifier's part
     - 103 s
     - 107 s
     - 69 s
   * - whole command, both parts
     - 175 s
     - 174 s
     - 126 s

The rectifier's part stays within its 150 s, and the whole command within
its 5 minutes. The fit's Python time is set by the closed-loop step, which
solves the source at every point for every trial of the search and starts
from three values of the knee.

The model figures above predate the pce deck's ``pdbm`` parameter and
third trial. With them, ``signoff sim signoff/ilmrect.toml model --corner tt --out
build/runs/model_tt2`` gave the same ``pce_tran_pct``, ``pce_model_pct`` and
``pce_err_pp`` (0.20), and the curve below, in which every point met its
power within the deck's three trials and none was run again. Against the
earlier tt run, the points moved by 0.07 to 0.49 point. The largest move, at
-3 dBm, follows the delivered power inside the 0.1 dB tolerance (-3.00
against -3.05 dBm) on the limiter's steep slope. The ss_cold and ff_hot
runs were not repeated. The tt command took 161 s of user CPU in all
(``/usr/bin/time`` around ``signoff sim``), 110 s of it in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Model at tt
     - -15 dBm
     - -12 dBm
     - -9 dBm
     - -6 dBm
     - -3 dBm
     - 0 dBm
   * - ``pce_*_pct``
     - 22.80
     - 38.74
     - 58.66
     - 75.68
     - 43.35
     - 22.88
   * - ``vrec_*_v``
     - 0.328
     - 0.605
     - 1.052
     - 1.692
     - 1.806
     - 1.853

Model command, block runs and wake-ups
--------------------------------------

The block part of the model command runs thirteen ngspice decks a corner,
one at a time on one thread. The table gives their CPU time from one run of
the block fit and the wake-ups at each corner, made with the model
command's own functions (``ilmrect.model.rectifier.fit``,
``ilmrect.model.blocks.fit``, the cards writer and
``ilmrect.model.blocks.wakeup``) under the kit header and cells that
``signoff sim signoff/ilmrect.toml pgstart`` writes at the corner, so the
rectifier and limiter are extracted. The PCE comparison of the command was
left out of these runs, and two of them shared the machine at a time.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Run
     - CPU (tt, ss_cold, ff_hot)
     - What sets the time
   * - slowramp
     - 11.4, 11.9, 11.0 s
     - the whole cell set over 158 us: a 100 us ramp to 1.5 V, the idle
       point and 6 us with PD high
   * - wakeramp
     - 4.7, 4.5, 4.9 s
     - the wake-up-shaped ramp and 22 us of settling, at a 10 ns step
   * - limiter_low, limiter_high
     - 23.2, 23.9, 19.7 s
     - five REFOK-low levels over 78 us and four REFOK-high levels over
       210 us; the knee level holds 90 us because the loop climbs to it on
       the tail current alone, and the 60 uA level 60 us, because with the
       3.7 pF Miller capacitor it still moved by 1.4 mV after 30 us (tt)
   * - step_plateau, step_0dbm
     - 13.4, 15.2, 12.3 s
     - 36 us each on 100 pF, with REFOK stepped at 20 us
   * - triangle
     - 6.7, 6.2, 6.8 s
     - the two-speed VREC triangle, 68 us
   * - coupling, pulldown, switch
     - 1.4, 1.3, 1.4 s
     - the limiter or the switch alone
   * - norton_tran
     - 0.9, 1.2, 1.6 s
     - the transistor top level with no RF, to 0.5 us after PGOOD
   * - norton_model
     - not timed alone
     - the model top level with no RF; with the RF run at its former 1 ns
       step cap the two took 1.6, 1.9 and 2.1 s
   * - rf_model
     - 6.5, 7.4, 7.6 s
     - the model top level from the RF onset at a 30 ps step cap, to 3 us
       after PGOOD (``signoff sim signoff/ilmrect.toml model`` with the
       pgood module's gated feedback, one corner a core)
   * - all of the above
     - 63, 66, 60 s
     - with the RF run at its former 1 ns step cap, against 150 s for this
       part of the command; the fits themselves take about 3 s of CPU in
       Python

The whole command, run as ``signoff sim signoff/ilmrect.toml model --corner
C``, took 121.4, 120.0 and 124.0 s of CPU in ngspice over 31 runs and 40.5,
27.4 and 26.1 s in Python (tt, ss_cold, ff_hot), with the block runs and
wake-ups at 65.3, 65.5 and 64.9 s of it, so it keeps within its 5 minutes a
corner.

The planted model fault (the REFOK timer capacitor three times too large)
reruns the whole command at every corner. The same ``signoff sim`` on a
copy of the project with the patch applied and ``make netlists`` rerun took
168, 142 and 151 s of user CPU (tt, ss_cold, ff_hot), extraction included,
so the fault adds about 7.7 minutes of CPU to CI, 2.4 to 2.9 minutes of
it for each corner.
