* ilmrect model cards at ss_cold, a short test case
.model rectifier_fit rectifier
+ k_forward=0.0032
+ onset_0=0.857
.model limiter_fit limiter
+ k_t=0.343
+ v_os=-0.0176
.model reference_fit reference
+ vref0=0.6
.model pgood_fit pgood
+ k_rise=2.5
.model loadswitch_fit loadswitch
+ g_k=0.001
