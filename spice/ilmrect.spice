* ilmrect top level

.subckt ilmrect RFP RFN VREC VOUT PGOOD PD VSS

* power path
xrectifier RFP RFN VREC VSS rectifier
xswitch VREC VOUT SW_N VSS loadswitch

* shunt limiter, sensing VREC directly
xlimiter VREC VREC VREF IB_LIM REFOK VSS limiter

* shared reference for limiter setpoint and thresholds
xreference VREC PD VSS VREF IB_LIM IB_CMP REFOK reference

* power-good and switch drive
xpgood VREC VREF IB_CMP REFOK PD VSS PGOOD SW_N pgood

.ends ilmrect
