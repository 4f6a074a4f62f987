ilmrect datasheet
=================

ilmrect is a SKY130 hard macro that supplies a battery-less implanted sensor
chip from a 915 MHz field. A two-stage differential-drive cross-coupled CMOS
rectifier charges VREC on an external storage capacitor. A shunt limiter
holds VREC under 1.95 V. A beta-multiplier reference sets both the limiter's
setpoint and the power-good thresholds, so the two track each other. Once
VREC is above the rising threshold, a hysteretic power-good comparator
asserts PGOOD and a PMOS load switch connects VREC to VOUT, which supplies
the sensor.

Design
------

The numbers in this section and in the application notes are design values,
as written beside the devices in the schematics, and not simulated figures.
The simulated figures are those of the electrical characteristics.

Each rectifier stage is a bridge of two cross-coupled CMOS inverters whose
gates take the opposite RF phase, so each conducting transistor is driven by
the full swing rather than by its own drain. The two stages are stacked from
VSS to VREC, and each couples to RFP and RFN through its own pair of MIM
capacitors. The stage-2 NMOS devices sit in deep n-well on their own
source, which removes their body effect.

The limiter compares a tap of VREC with VREF in a five-transistor OTA that
drives a shunt NMOS. A Miller capacitor from VREC to the shunt gate lifts
the gate with a fast rise of VREC. Before the reference is trusted (REFOK
low), an onset clamp holds the shunt gate from VREC, so VREC stays under
1.95 V from the first RF cycle.

The reference raises REFOK once VREC has headroom, VREF has caught up with
the core current and a timer has run out. A dip of VREC under the headroom
level empties the timer, so each recovery is a fresh start. The power-good
cell divides VREC into a rising and a falling tap, and PGOOD selects the
tap, so the hysteresis is a resistor ratio. The comparator reaches the
output through a Schmitt trigger, so the kick of the tap changeover cannot
turn PGOOD back on a slow crossing. PGOOD is held low while REFOK
is low or PD is high. The load switch turns on over about 1 us, so the
rectifier and the storage capacitor carry the inrush into the sensor's
capacitance together.

A Verilog-A model of the macro (subcircuit ``ilmrect_model``, one module a
cell, compiled by OpenVAF) has the same pins. Its parameters are fitted at
each corner from transistor runs, and it can stand in for the transistors in
a sensor-chip simulation.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - RFP, RFN
     - input
     - differential RF input, 915 MHz
   * - VREC
     - output
     - rectified rail, storage capacitor to VSS
   * - VOUT
     - output
     - switched supply to the sensor
   * - PGOOD
     - output
     - high while VREC is above the power-good threshold, referenced to VREC
   * - PD
     - input
     - power-down, active high, referenced to VREC, pulled down inside
   * - VSS
     - ground
     - substrate and return

Operating conditions
--------------------

The electrical characteristics were simulated in ngspice at the three
corners below. Each row of the table names its netlist, and each curve
names its run in its caption.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 15 40

   * - Corner
     - Process
     - Temperature
     - Passives
     - Note
   * - tt
     - typical
     - 27 C
     - typical
     - typical corner of every row
   * - ss_cold
     - slow
     - 0 C
     - high
     - lowest drive of the rectifier and the reference
   * - ff_hot
     - fast
     - 70 C
     - low
     - highest leakage and the highest clamp level

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range simulated
   * - Carrier
     - 915 MHz, from a 100 ohm differential source behind a series
       inductor of Q = 30 on each side
   * - Power delivered to RFP and RFN
     - -15 to 0 dBm (the specification's rows at -6 dBm)
   * - VREC
     - 1.1 to 1.95 V in operation
   * - Storage capacitor on VREC
     - 10, 20 and 100 pF
   * - Load on VOUT
     - 500 kohm parallel 1 pF as the sensor, 15 kohm parallel 10 pF on
       VREC for the PCE rows
   * - Temperature
     - 0 to 70 C

Absolute limits
---------------

The macro has no limit of its own beyond what the benches simulated. Do not
exceed the conditions below, because nothing above them was run.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Simulated up to
     - Benches
   * - RF power delivered to RFP and RFN
     - 0 dBm, from onset and as a step from -6 dBm with 12 kohm on VREC;
       the same step with 15 kohm parallel 10 pF on VREC fails the VREC
       limit
     - clamp, clampstep, clampload
   * - PD
     - 0 V to VREC, open, or driven from VOUT through 10 kohm
     - pdmodes
   * - VREC
     - held under 1.95 V by the limiter at 0 dBm, with PD low or high,
       except after a rise of the field from -6 to 0 dBm while a load
       holds VREC just under the limiter's level: a rise within 1 us takes
       VREC past 2 V at tt and ss_cold (sign-off run of ``.ci/run`` on
       a0e28db), and a rise over 3 us also fails the limit at tt, with a
       peak of 1.994 V (``signoff sim clampload --corner tt --at
       trise=3u`` on 4c0edf4), both with the rectifier and limiter
       extracted
     - clamp, pdmodes, clampstep, clampload

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Curves
------

The caption inside each plot names the run that drew it and whether it
comes from the model or from transistors. ``make plots`` draws them again
from a sign-off run.

.. figure:: pce_curve.png

   PCE and loaded VREC against delivered power into 15 kohm parallel
   10 pF. The lines are the model at each corner and the squares the
   transistors at tt.

.. figure:: wakeup.png

   Wake-up from a -6 dBm onset with 100 pF of storage and the sensor load,
   at the corner where PGOOD rises latest.

.. figure:: pgood_transfer.png

   PGOOD against VREC at tt on the threshold bench's 25 mV/us triangle of
   VREC, with the rising and falling thresholds, which include the
   comparator's delay.

.. figure:: loop_gain.png

   Limiter loop gain and phase at the shunt current, storage capacitor and
   corner with the least phase margin.

.. figure:: weakfeed.png

   A field just strong enough to reach the rising threshold. The feed's
   open-circuit level climbs slowly, and within the shaded band PGOOD
   duty-cycles as the sensor's load pulls VREC under the falling threshold.

.. figure:: rectifier_layout.png

   Rectifier layout. The two bridges and their MIM capacitors are mirror
   images, so RFP and RFN see the same load.

.. figure:: limiter_layout.png

   Limiter layout, with the input pair and mirrors common-centroid between
   dummies.

Application notes
-----------------

Storage capacitor
~~~~~~~~~~~~~~~~~

Place the storage capacitor between VREC and VSS, close to the macro. It
sets how fast VREC rises after the field comes on, and how long VOUT stays
above 1.1 V after the field is lost. The wake-up rows were run with 100 pF,
the brown-out row with 20 and 100 pF, and the limiter's stability and clamp
rows with 10 and 100 pF. A larger capacitor delays PGOOD, and was not
simulated. Below 10 pF the limiter's
clamp and stability were not shown.

Sensor load
~~~~~~~~~~~

Connect the sensor's supply to VOUT and take its reset from PGOOD. PGOOD
rises exactly once at wake-up, after VREF has settled, and falls while VREC
is still above the falling threshold. The brown-out and weak-field rows hold
VOUT above 1.1 V at every PGOOD fall. The rows were run with 500 kohm parallel 1 pF, about
3 uA at 1.5 V. A heavier sensor lowers VREC at a given field and moves the
weak-field band up.

In a field just strong enough to reach the rising threshold, PGOOD
duty-cycles: the switch closes, the sensor pulls VREC down to the falling
threshold, and the switch opens again. The weakfeed bench sweeps the
open-circuit level of a feed behind 100 kohm, about the rectifier's own
output resistance, slowly through that band. The weak-field table gives the
band and the shortest PGOOD burst at each corner. Design the sensor to reach
a safe state within one burst.

PD
~~

PD is active high and referenced to VREC. You can leave it open, because a
static pull-down of about 50 nA clears it at power-on. While PD is high,
PGOOD is low and the switch is open, and the reference and limiter stay
biased, so VREC is still clamped. Driving PD from the sensor's own VOUT
opens the switch and so removes the sensor's supply, after which PD falls
and PGOOD rises once again. To keep the macro off, drive PD from a circuit
with its own supply. The power-down current is given in the electrical
characteristics.
