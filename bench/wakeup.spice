wake-up after a -6 dBm onset

.include ../spice/ilmrect.spice
.include rfsource.spice

* -6 dBm available from the reader, onset at 10 ns
xsource srcp srcn 0 rfsource amplitude=0.448 onset=10n
vip srcp rfp 0
vin srcn rfn 0
xmacro rfp rfn vrec vout pgood pd 0 ilmrect

* storage and sensor load
cstore vrec 0 {cstore}
rsensor vout 0 500k
csensor vout 0 1p

* PD driven low through its driver's resistance
vpd pdrive 0 0
rpd pdrive pd 10k

.save v(vrec) v(vout) v(pgood) v(xmacro.vref) v(xmacro.refok)

.control
set num_threads=1

* Stop 1.5 us after PGOOD first rises, which leaves the measurement 0.5 us
* of VOUT after its 1 us settling. PGOOD rises near 9.5 us at ss_cold, so
* the run is capped at 14 us.
stop when v(pgood) > 1.0
tran 1n 14u 0 1n uic
let tnow = time[length(time)-1]
if tnow < 13.9u
  let tend = tnow + 1.5u
  delete all
  stop when time > $&tend
  resume
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wakeup.dat v(vrec) v(vout) v(pgood)

* write the reference signals for the datasheet plot
wrdata wakeup_reference.dat v(xmacro.vref) v(xmacro.refok)
.endc
.end
