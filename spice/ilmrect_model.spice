* ilmrect behavioural model top level

* Same pins as the transistor top level. Each leaf is an OpenVAF module; the
* fitted .model cards (rectifier_fit and the rest) come from the model fit.
.subckt ilmrect_model RFP RFN VREC VOUT PGOOD PD VSS

* power path
nrectifier RFP RFN VREC VSS rectifier_fit
nswitch VREC VOUT SW_N VSS loadswitch_fit

* shunt limiter, sensing VREC directly
nlimiter VREC VREC VREF IB_LIM REFOK VSS limiter_fit

* shared reference
nreference VREC PD VSS VREF IB_LIM IB_CMP REFOK reference_fit

* power-good and switch drive
npgood VREC VREF IB_CMP REFOK PD VSS PGOOD SW_N pgood_fit

.ends ilmrect_model
