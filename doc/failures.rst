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
junction stays the kit's ``diode_ps2dn`` (0 of 8 failed), and the p-well
junction is a linear 62 fF capacitor, as its schematic text says. Gear
integration also cures it, but would have changed the method of every bench.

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
