idle and power-down current, RF off

.include ../spice/ilmrect.spice

* macro with RF idle and VOUT open
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* supply through an ammeter
vsupply supply 0 pwl(0 0 1u 1.5)
vmeter supply vrec 0

* PD low, then high at 80 us
* The shunt gate leaves the onset-clamp level after REFOK through the Miller
* capacitor on the amplifier's 100 nA tail. A scratch run at tt was within
* 0.03 % of its final current from 30 us, so 60 to 80 us leaves margin.
vpd pddrive 0 pwl(0 0 80u 0 80.1u 1.5)
rpd pddrive pd 1k

.save i(vmeter) v(pgood) v(vrec)
.tran 10n 120u uic

.control
set num_threads=1
run

* measure the settled windows
meas tran iq_early avg i(vmeter) from=60u to=70u
meas tran iq_avg avg i(vmeter) from=70u to=80u
meas tran ipd_avg avg i(vmeter) from=110u to=120u
meas tran pgood_pd_v find v(pgood) at=119u

* print the quiescent current only once it has settled to 1 %
let iq_drift = abs(iq_avg - iq_early)/iq_avg
if iq_drift < 0.01
  let iq_ua = iq_avg*1e6
  print iq_ua
else
  echo "idle: the enabled current still moves by $&iq_drift of itself between 60 and 80 us, no quiescent figure"
end

* PD must hold PGOOD low, or the power-down figure means nothing
if pgood_pd_v < 0.3
  let ipd_na = ipd_avg*1e9
  print ipd_na
else
  echo "idle: PGOOD stays high with PD high, so no power-down figure"
end
.endc
.end
