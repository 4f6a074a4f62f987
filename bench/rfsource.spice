* differential RF source

* Reader field at the pins: a 100 ohm differential source, split as 50 ohm
* per leg, behind a series inductor on each side with Q = 30 at 915 MHz.
* The carrier ramps in over ten cycles from onset. amplitude is the
* open-circuit differential peak, so the available power is
* amplitude**2 / 800 W. The default lseries resonates with the rectifier's
* differential input of 95 to 120 fF, and of 110, 125, 140 and 155 nH it
* delivers the most from -6 dBm available (106 uW into 15 kohm at tt,
* 1.0 V peak at the pins).
.subckt rfsource RFP RFN VSS amplitude=0.448 onset=0 lseries=140n
.param frequency=915e6
.param ramp={10/frequency}
.param rloss={2*3.14159265*frequency*lseries/30}

* antiphase legs
bpos emfp VSS v=amplitude/2*min(1, max(0, (time-onset)/ramp))*sin(2*3.14159265*frequency*(time-onset))
bneg emfn VSS v=-amplitude/2*min(1, max(0, (time-onset)/ramp))*sin(2*3.14159265*frequency*(time-onset))

rsourcep emfp lp 50
lseriesp lp rlp {lseries}
rlossp rlp RFP {rloss}

rsourcen emfn ln 50
lseriesn ln rln {lseries}
rlossn rln RFN {rloss}
.ends rfsource
