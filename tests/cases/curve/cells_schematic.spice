* The cells of bench pce
* rectifier, extracted by Magic
.subckt rectifier RFP RFN VREC VSS
.ends rectifier
* limiter
.subckt limiter VREC VSENSE VREF IBIAS REFOK VSS
.ends limiter
