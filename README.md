# ilmrect

ilmrect is a SKY130 hard macro that turns a 915 MHz field into a supply of
1.1 to 1.95 V for a battery-less implanted sensor chip. A two-stage
differential-drive cross-coupled CMOS rectifier charges VREC on an external
storage capacitor. A shunt limiter holds VREC under 1.95 V, a beta-multiplier
reference sets the limiter setpoint and the power-good thresholds from one
voltage, and a hysteretic power-good comparator closes a PMOS load switch onto
VOUT once VREC is high enough to run the sensor. PD is an active-high
power-down input with a static pull-down.

```
          100 ohm source, series L (Q = 30)
 RFP ----UUU----+-------------+        VREC (storage capacitor off-macro)
                | rectifier   |---------+------------+-------------+
 RFN ----UUU----+ 2 stages    |         |            |             |
                +-------------+     limiter        pgood      loadswitch --- VOUT
                                  OTA, shunt,   divider, cmp,    PMOS       (sensor)
                                  onset clamp   REFOK, PD gate    ^
                                        |            |  SW_N      |
                                        +-- VREF, bias currents --+
                                        reference (beta-multiplier,
                                        start-up, REFOK, PD input)
```

## Results

The figures below come from one `signoff run signoff/ilmrect.toml`, the
CI sign-off step of `.ci/run` on a fresh clone of commit a0e28db, whose
circuits and model are those of this release. The
datasheet (`doc/datasheet.rst`), its plots and `model/params/` come from
the same run. Every row was met except the stretch power-down row and the
clampload row, which is missed at tt and ss_cold and listed unmet in
`signoff/pending`. The rectifier and the
limiter are simulated from their extracted layouts, and the reference,
power-good cell and load switch from their schematics, so every row that
runs RF or the limiter loop (the PCE rows among them) is an extracted
figure. `signoff` labels the rows "on the schematic" because three cells
are not drawn. The model rows come from the Verilog-A model, fitted in the
same run at the same corner from runs of those cells. The worst value over
the corners and cases is given. The rows whose bench is `model` come from
the model.

| Row | Specification | Worst figure | Where | Bench | Netlist |
|---|---|---|---|---|---|
| PCE, -6 dBm delivered, 15 kohm parallel 10 pF | at least 30 % | 72.6 % | ss_cold | pce | extracted rectifier and limiter |
| VREC, same load | at least 1.1 V | 1.644 V | ff_hot | pce | extracted rectifier and limiter |
| PCE at typical after extraction (stretch) | at least 45 % | 75.4 % | tt | pce | extracted rectifier and limiter |
| VREC from RF onset at 0 dBm, switch open | at most 1.95 V | 1.784 V | ff_hot, 10 pF, PD high | clamp | extracted rectifier and limiter |
| Limiter phase margin, shunt 1 to 500 uA | at least 45 deg | 85.9 deg | tt, 100 pF, 500 uA | loop | extracted limiter |
| Same, switch open (project row) | at least 45 deg | 80.5 deg | tt, 100 pF, 1 uA | loop | extracted limiter |
| Power-good rising threshold, on a 25 mV/us VREC triangle, so the comparator's delay is included | 1.25 to 1.65 V | 1.495 V | ss_cold | threshold | extracted limiter, schematic comparator |
| Rising threshold, 3 sigma of 30 samples, same triangle | 1.25 to 1.65 V | 1.612 V | ss_cold | threshold | same |
| Hysteresis, same triangle | at least 50 mV | 140 mV | ff_hot | threshold | same |
| Hysteresis, 3 sigma, same triangle | at least 50 mV | 133 mV | ff_hot | threshold | same |
| Falling threshold, same triangle (project row) | at least 1.2 V | 1.335 V | tt | threshold | same |
| Falling threshold, 3 sigma, same triangle (project row) | at least 1.2 V | 1.216 V | ss_cold | threshold | same |
| Reference settling to 1 % | at most 5 us | 4.47 us | ss_cold, 1 us ramp | startup | schematic reference, extracted limiter |
| VREF error when REFOK rises (project row) | at most 1 % | 0.81 % | ff_hot, 100 us ramp | startup | same |
| Same, 1 us ramp at 0 C, the ff_cold crossing at ff_hot (project row) | at most 1 % | 0.73 % | ff_hot at 0 C, 1 us ramp | startup | same |
| Enabled quiescent current at 1.5 V | at most 2 uA | 1.50 uA | tt | idle | extracted limiter |
| Power-down current, 70 C (stretch) | at most 100 nA | 1792 nA, missed | ff_hot | idle | extracted limiter |
| PGOOD after a -6 dBm onset, 100 pF, tt | at most 8 us | 5.30 us | tt | wakeup | extracted rectifier and limiter |
| PGOOD after a -6 dBm onset, every corner (project row) | at most 8 us | 6.84 us | ff_hot | wakeup | extracted rectifier and limiter |
| VOUT under the sensor load after wake-up | 1.1 to 1.95 V | 1.536 to 1.645 V | every corner | wakeup | extracted rectifier and limiter |
| VREC when PGOOD rises (project row) | 1.25 to 1.65 V | 1.601 V | ss_cold | wakeup | extracted rectifier and limiter |
| PGOOD edges at wake-up (project row) | exactly 1 | 1 | every corner | wakeup | extracted rectifier and limiter |
| Onset level when REFOK rises, 30 samples (project row) | at most 1.65 V | 1.610 V | ss_cold | onset | extracted limiter |
| VOUT when PGOOD falls (project row) | at least 1.1 V | 1.240 V | tt, 20 pF | brownout | extracted limiter |
| Least VOUT at a PGOOD fall in a weak field (project row) | at least 1.1 V | 1.343 V | tt | weakfeed | extracted rectifier and limiter |
| VREC with PD open or driven (project row) | at most 1.95 V | 1.781 V | ff_hot | pdmodes | extracted limiter |
| VREC after a -6 to 0 dBm step with REFOK high (project row) | at most 1.95 V | 1.870 V | tt, 10 pF | clampstep | extracted rectifier and limiter |
| Same, 10 pF, every one of 10 samples (project row) | at most 1.95 V | 1.897 V | ff_hot | clampstep | same |
| VREC after a -6 to 0 dBm rise over ten cycles or 1 us, 15 kohm parallel 10 pF on VREC, PD high (project row) | at most 1.95 V | 2.059 V, missed at tt and ss_cold | tt, ten cycles | clampload | extracted rectifier and limiter |
| PGOOD edges with PD open, PD from VOUT (project rows) | exactly 1, exactly 2 | 1, 2 | every corner | pdmodes | extracted limiter |
| PGOOD edges between the thresholds (project row) | exactly 0 | 0 | every corner | pgstart | extracted limiter |
| PGOOD edges after a dip to 0.45 V, REFOK restarts (project rows) | exactly 1 each | 1, 1 | every corner | dip | extracted limiter |
| VREF error at the new PGOOD edge after the dip (project row) | at most 1 % | 0.06 % | ff_hot, 1 us recovery | dip | extracted limiter |
| PGOOD edges after a step 30 mV under and over VRISE (project rows) | exactly 0, exactly 1 | 0, 1 | every corner | pgstep | extracted limiter |
| PGOOD edges on a 2 mV/us rise through VRISE, 1 ns step (project rows) | exactly 1 | 1 | every corner, and every one of 30 samples at ff_hot | pgslow | extracted rectifier and limiter |
| PGOOD after a -6 dBm onset, 100 pF, every corner | at most 8 us | 6.93 us | ff_hot | model | model |
| PGOOD edges in the model's wake-up from a -6 dBm onset, 30 ps step, a runt counting as two (project row) | exactly 1 | 1 | every corner | model | model |
| Model PCE against transistors at -6 dBm into 15 kohm | at most 4 points | 0.65 points | ff_hot | model | model against extracted rectifier and limiter |
| Rectifier fit residual, PCE (project row) | at most 2 points | 1.79 points | ff_hot | model | model against extracted rectifier |
| Rectifier fit residual, VREC (project row) | at most 20 mV | 15.1 mV | ff_hot | model | same |
| Norton-fed wake-up, model minus transistors (project row) | -1 to 1 us | 0.10 us | ff_hot | model | model against extracted limiter |

The model's wake-up from a -6 dBm onset is 5.12 us (tt), 6.20 us (ss_cold)
and 6.93 us (ff_hot) at a 30 ps step, against 5.30, 6.28 and 6.84 us on the
transistors in the wakeup bench of the same run, at its 1 ns step. The model's PCE at -6 dBm is 75.6 %,
72.5 % and 72.4 %, against 75.4, 72.6 and 73.1 % on the transistors.
The model's PCE curve from -15 to 0 dBm at the three corners and the
transistor curve at tt (`make curve`, `doc/curve.csv`) are plotted in the
datasheet.
Every open aim stands in `signoff/pending` with its reason. The drawn
cells pass DRC and LVS in their own configurations, where the rectifier
alone gives its own PCE row.

## Running it

You need the SKY130A kit under `$PDK_ROOT` (default `/opt/pdk`), xschem,
ngspice, OpenVAF, GNU make, Python 3 with NumPy and pytest, and `signoff`, the
project's sign-off command. `signoff` is a required tool: it runs every bench
at the typical, slow and fast corners and judges each figure against the
specification's rows. Only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends `SIGNOFF OPEN` has failures, and every one of them is
listed in `signoff/pending`.

Set up the Python packages and run the main job:

```
python3 -m pip install pytest numpy
make signoff
```

Run the tests of the measurement code:

```
make test
```

`make netlists` alone writes the leaf netlists into `build/xschem/`,
`make layout` the drawn cells into `build/layout/`, and `make model` the
Verilog-A model, compiled by OpenVAF, into `build/model/`. The model's tests
and the model bench need `make model` first. `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges,
outside CI, as `doc/crossings.rst` describes. Each configuration also
applies its planted faults in `tests/faults/` to a copy of the project and
checks that the row or LVS that guards each one fails.
`.ci/run` does all of the above from a clean clone.

Three more targets run outside CI and record what they make:

- `make curve` runs the transistor pce bench at tt at -15, -10, -6, -3 and
  0 dBm delivered and writes `doc/curve.csv`, which names its run.
- `make plots RUN=<run folder> RUN_NAME="<words naming the run>"` draws the
  datasheet's curves and writes its characteristics table
  (`doc/characteristics.rst`) from one whole sign-off run and
  `doc/curve.csv`. It needs matplotlib and NumPy
  (`python3 -m pip install matplotlib numpy`).
- `make model-params RUN=<run folder> RUN_NAME="<words naming the run>"`
  copies the model's fitted parameters at tt, ss_cold and ff_hot from the
  same kind of run into `model/params/`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | input | differential RF input, 915 MHz |
| VREC | output | rectified rail, storage capacitor to VSS |
| VOUT | output | switched supply to the sensor |
| PGOOD | output | high while VREC is above the power-good threshold, referenced to VREC |
| PD | input | power-down, active high, referenced to VREC, pulled down inside |
| VSS | ground | substrate and return |

## Design

The numbers in this section are design values, as written beside the
devices in the schematics, and not simulated figures. The simulated
figures are those of the results table above.

The rectifier has two stacked differential-drive bridges. In each bridge a
cross-coupled pair of CMOS inverters takes the opposite RF phase on its
gates, so both transistors of a conducting path are driven by the full
swing rather than by their own drain. Each stage couples to RFP and RFN
through its own pair of MIM capacitors. Stage 1 runs from VSS to MID and
stage 2 from MID to VREC. The stage-2 NMOS devices sit in deep n-well with
their p-well on MID, which keeps their body effect off, and the input
capacitance stays within 0.8 pF so that -6 dBm available from a 100 ohm
source behind a Q = 30 inductor still reaches about 0.87 V at the pins.

The reference is a beta-multiplier with K = 8 in weak inversion, about
180 nA a branch, and its VREF of about 0.6 V is a gate-source voltage plus a
PTAT drop across a resistor network, cascoded so that it moves by about
8 mV per volt of VREC between 1.05 and 1.75 V (tt, scratch sweep of the
schematic reference). A start-up branch kicks the core and is ended from
VREF. REFOK is the AND of three conditions: VREC above a headroom level of
about 1.04 V, VREF caught up with the core current (0.84 VREF above the
core's own node), and a timer capacitor charged through a resistor (RT CT
of about 4.1 us) once the kick has ended. RT is sized for a 1 us VREC ramp
at the fast corner and 0 C, where the core overshoots most after the kick.
The core's PMOS units are W 2 L 7.2 (28.8 um2 a mirror side), because the
core mirror's mismatch sets most of the spread of the power-good
thresholds. A small NMOS driven by the kick also charges the limiter's bias
node during the kick, so the limiter's tail has settled before REFOK and
no longer drags VREF through its input pair. The timer is emptied whenever VREC falls
under the headroom level, so each recovery from a dip is a fresh start, and
a weak feedback device latches the timer so that RF ripple on VREC cannot
make REFOK chatter. The reference also supplies the limiter and comparator
bias currents, and it holds PD low through a static pull-down of about
50 nA.

The limiter compares a divider tap of VREC (12/35) with VREF in a
five-transistor OTA and drives a 200 um shunt NMOS. A 3.7 pF MIM Miller
capacitor (three plates) from VREC to the shunt gate makes a fast VREC rise
lift the gate at once, and a MIM feed-forward capacitor across the divider's
top leg cancels the tap pole. The OTA's mirror sits on a floor diode six
times the shunt's width, which keeps the idle shunt current near 1/6 of the
tail. Before REFOK, while VREF is not trusted, an onset clamp (a short PMOS
diode from VREC to the shunt gate against a pull-down of an lvt device and
50 kohm, gated by REFOKB) holds VREC under 1.95 V from the first RF cycle.
A small capacitor from VREC makes REFOKB follow VREC before the REFOK
inverter has drive, so the pull-down holds the shunt gate down as VREC
rises. The design notes beside the onset diode give the onset level at
-6 dBm as 1.60 V at ss_cold and 1.33 V at ff_hot, under the 1.65 V at
which PGOOD may rise at the latest. REFOK releases it and the
loop takes over. The OTA's tail sets how fast VREC then climbs from the
onset level through the Miller capacitor. Once REFOK is high, a copy of
the shunt current (about 1/500) is added to the OTA's tail, so the loop
speeds up as the field rises. The copy is switched in by a gate that one bias
unit charges, so it comes in about 0.7 us after REFOK, because a tail that
stepped at the REFOK edge kicked VREF through the input pair. The copy passes
a device biased from IBIAS, which caps it near 3 uA so that the input pair
always keeps its gain. A larger tail raises the OTA's output at fixed inputs,
so a copy driven from the shunt gate would feed that gate back into itself.
A small PMOS (MRK) therefore sends about 5 % of the boost into the mirror,
which turns that local feedback negative.

The power-good cell divides VREC with three long resistors into a rising
tap (VRISE = 2.43 VREF, 1.47 V) and a falling tap (VFALL = 2.27 VREF,
1.37 V), and PGOOD selects the tap, so the hysteresis is a resistor ratio.
VFALL is as low as its 3-sigma row allows, to narrow the band of field in
which PGOOD duty-cycles, and VRISE stays near 1.49 V so that the wake-up
at the fast corner keeps its margin.
The rising tap's switch takes its gate from PGOOD through an inverter, so on
a rising edge the falling tap is connected before the rising one is
released. The comparator's second stage reaches the output gate through a
Schmitt trigger, 0.26 to 0.40 V wide on O2 at VREC 1.48 V (DC sweeps of
the trigger's schematic alone at the three corners) and starved at its foot
by a copy of the second stage's sink, so the kick of that changeover cannot turn PGOOD back,
and a crossing of VRISE at 2 mV/us gives one clean edge (pgslow rows).
The comparator's output is forced low, and the rising tap selected, while
REFOK is low or PD is high. PGOOD is enabled by REFOK and by a delay of
about 0.7 us that runs from PD release, so at power-on the comparator has
settled by the time REFOK rises, and REFOK enables it at once. Each leg of
the divider carries a MIM capacitor with the same C/R, so a fast step of
VREC reaches the tap in the divider's own ratio. SW_N then turns on the 10 um load-switch
PMOS over about 1 us, so the rectifier carries the inrush into the
sensor's capacitance.

## Model

The Verilog-A model has one module a leaf in `model/`, with the transistor
cell's ports, and a top level `spice/ilmrect_model.spice` (subcircuit
`ilmrect_model`) with the macro's own pins, so that a sensor-chip
simulation can swap one for the other. Every delay and decision is a node
state with `ddt` and a smooth function, so the model is continuous-time and
compiles with OpenVAF (`make model` writes `build/model/*.osdi`). Load the
modules with `pre_osdi` in the deck's `.control` block.

| Module | What it models |
|---|---|
| rectifier | forward current as a square law above an onset that rises with VREC, input power drawn from the forward current only, reverse leakage of its own, input capacitance |
| limiter | shunt gate as a node with the Miller capacitance, charged by a slew-limited OTA current with the boost, onset clamp and pull-down before REFOK |
| reference | VREF as a lag gated by a headroom level, REFOK from a timer state emptied below that level, the bias currents |
| pgood | comparator state with continuous positive feedback for the hysteresis, thresholds as ratios of VREF, gating by REFOK and PD; the feedback takes the gated output, so the threshold is the rising one while REFOK is low or PD high, as in the cell |
| loadswitch | on-resistance against gate drive, and the gate's ramp |

The `model` bench of `signoff/ilmrect.toml` is one command,
`python3 -m ilmrect.model`. At each corner it simulates the transistor
cells (the rectifier and limiter extracted), fits every module's parameters,
writes their `.model` cards into the run folder as
`ilmrect_model_cards.spice`, and then compares the model with the
transistors at -6 dBm delivered into 15 kohm parallel 10 pF and in a
Norton-fed wake-up. It also prints the model's wake-up from a -6 dBm onset,
with the number of PGOOD edges in it, and its PCE curve from -15 to 0 dBm. `doc/benches.rst` describes its runs,
residuals and CPU time.

To simulate the sensor chip with the model, load the five compiled modules,
include `spice/ilmrect_model.spice` and one of `model/params/tt.spice`,
`ss_cold.spice` or `ff_hot.spice`, and place `ilmrect_model` with the
macro's pins. Each parameter file names, in its first line, the run it was
fitted in.

## Layout

The rectifier and the limiter are drawn, each by one Magic script in
`layout/` that places the kit's devices through Magic's generators and wires
them. `make layout` writes the GDS into `build/layout/`, and every main row
simulates the extracted netlists of both cells. The two rectifier bridges
and their MIM capacitors are mirror images, so RFP and RFN see the same
load. The limiter's input pair and mirrors are common-centroid between
dummies, and its shunt and floor devices are interdigitated. Each cell has
its own configuration (`signoff/rectifier.toml`, `signoff/limiter.toml`),
where DRC, LVS and extraction are judged, and `make pictures` draws the two
pictures below from the GDS.

![Rectifier layout](doc/rectifier_layout.png)

![Limiter layout](doc/limiter_layout.png)

## Open items

Every part of the specification is built. What is still missed stands in
`signoff/pending` with its figure and the tries that the design failure
notes record: the power-down stretch row, the reference settling at one
crossing (`doc/crossings.rst`), the limiter's hand-over, its current before
REFOK, its VREF isolation and its response to a rise of the field, within
1 us or over 3 us, while a load holds VREC just under its level, the
weak-field band of the power-good comparator, and the CPU time of the clamp,
wakeup and clampload runs. The reference, power-good cell and load switch are simulated from
their schematics. The macro has no clocked logic, only a few static gates
inside the power-good cell, so the specification's logic fault, its Icarus
reset test and its OpenROAD flow do not apply.

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, and symbols generated by `make_symbols.py` |
| `spice/` | the hand-written top levels of the transistors and of the model |
| `layout/` | Magic layout scripts, and the script that draws the layout pictures |
| `bench/` | ngspice testbenches |
| `model/` | Verilog-A leaves of the model, and the fitted parameter sets in `model/params/` |
| `ilmrect/` | Python waveform measurements used by the benches, and the model fit (`ilmrect/model/`) |
| `tests/` | pytest tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, copies of the locked limits, pending list |
| `doc/` | datasheet with its generated table and plots, design review, design failures, bench CPU times, crossings, PCE curve, layout pictures |
