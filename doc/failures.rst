Design failures
===============

Each entry is a circuit or bench that did not work, with its cause, its fix
and the run that showed it. Runs named ``signoff sim`` were made with
``signoff sim signoff/ilmrect.toml BENCH --corner CORNER`` on the schematic
netlists. Scratch runs were plain ngspice decks on one cell.

