* The cells of bench pce
* rectifier, extracted by Magic
.subckt rectifier RFP RFN VREC VSS
.ends rectifier
* limiter, extracted by Magic
.subckt limiter VREC VSENSE VREF IBIAS REFOK VSS
.ends limiter
* loadswitch
