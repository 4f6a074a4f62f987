idle and power-down current, RF off

.include ../spice/ilmrect.spice

* macro with RF idle and VOUT open
xmacro rfp rfn vrec vout pgood pd 0 ilmrect
rrfp rfp 0 50
rrfn rfn 0 50

* supply through an ammeter
vsupply supply 0 pwl(0 0 1u 1.5)
vmeter supply vrec 0

* PD low, then high at 40 us
vpd pddrive 0 pwl(0 0 40u 0 40.1u 1.5)
rpd pddrive pd 1k

.save i(vmeter) v(pgood) v(vrec)
.tran 10n 80u uic

.control
set num_threads=1
run

* measure the settled windows
meas tran iq_avg avg i(vmeter) from=30u to=40u
meas tran ipd_avg avg i(vmeter) from=70u to=80u
meas tran pgood_pd_v find v(pgood) at=79u
let iq_ua = iq_avg*1e6
print iq_ua

* PD must hold PGOOD low, or the power-down figure means nothing
if pgood_pd_v < 0.3
  let ipd_na = ipd_avg*1e9
  print ipd_na
else
  echo "idle: PGOOD stays high with PD high, so no power-down figure"
end
.endc
.end
