v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=VREC}
C {devices/ipin.sym} 0 -80 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 0 -40 0 0 {name=p4 lab=REFOK}
C {devices/ipin.sym} 0 -20 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=VSS}
C {devices/opin.sym} 0 20 0 0 {name=p7 lab=PGOOD}
C {devices/opin.sym} 0 40 0 0 {name=p8 lab=SW_N}
T {Divider: three 0.35 um wide devices of 1300, 91 and 1764 um (18 Mohm, 83 nA at 1.5 V). Rising tap TB = 1300/3155, falling tap TA = 1391/3155,} 300 -200 0 0 0.25 0.25 {}
T {so VRISE = 2.43 VREF (1.47 V) and VFALL = 2.27 VREF (1.37 V). VFALL sits as low as its 3-sigma row allows, with about 15 mV to spare at ss_cold, to narrow the weak-field band. VRISE stays low, because 1.52 V delayed the model's wake-up at ff_hot to 7.89 us. The end resistance of a device is 0.6 kohm, so the ratios hold to 0.01 %.} 300 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1290 0 0 {name=CF model=cap_mim_m3_1 W=6.33 L=6.33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1260 0 1 {name=l190 lab=VREC}
C {devices/lab_pin.sym} 300 1320 0 1 {name=l191 lab=TA}
T {top leg, 6.33 x 6.33 (80 fF)} 240 1330 0 0 0.15 0.15 {}
T {Tap select: PGOOD picks the falling tap, so the hysteresis is a resistor ratio. PGOOD is forced low until the} 300 100 0 0 0.25 0.25 {}
T {comparator has settled, so the rising tap is in use whenever REFOK is low or PD is high.} 300 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1520 0 0 {name=MSA
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1490 0 1 {name=l192 lab=TA}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l193 lab=INP}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l195 lab=PGOOD}
T {falling tap switch} 240 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1520 0 0 {name=MSB
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1490 0 1 {name=l196 lab=TB}
C {devices/lab_pin.sym} 580 1550 0 1 {name=l197 lab=INP}
C {devices/lab_pin.sym} 580 1520 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 540 1520 0 0 {name=l199 lab=PGNL}
T {rising tap switch} 500 1560 0 0 0.15 0.15 {}
T {Bias: IBIAS (100 nA from the reference) into MNB. Mirrors share L = 4.} 300 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1750 0 0 {name=MNB
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1720 0 1 {name=l200 lab=IBIAS}
C {devices/lab_pin.sym} 320 1780 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 320 1750 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l203 lab=IBIAS}
T {diode, 100 nA} 240 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1750 0 0 {name=MNT
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1720 0 1 {name=l204 lab=TL}
C {devices/lab_pin.sym} 580 1780 0 1 {name=l205 lab=TE}
C {devices/lab_pin.sym} 580 1750 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 540 1750 0 0 {name=l207 lab=IBIAS}
T {tail, 100 nA} 500 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1750 0 0 {name=MNE
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1720 0 1 {name=l208 lab=TE}
C {devices/lab_pin.sym} 840 1780 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 840 1750 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 800 1750 0 0 {name=l211 lab=PDN}
T {tail switch, off in PD only: switching it with REFOK kicks VREF by 4 %} 760 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1750 0 0 {name=MN3
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1720 0 1 {name=l212 lab=O2}
C {devices/lab_pin.sym} 1100 1780 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 1100 1750 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1060 1750 0 0 {name=l215 lab=IBIAS}
T {second stage sink, 50 nA} 1020 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 1750 0 0 {name=MN4
L=4
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1720 0 1 {name=l216 lab=DS}
C {devices/lab_pin.sym} 1360 1780 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1360 1750 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 1320 1750 0 0 {name=l219 lab=IBIAS}
T {delay sink, 25 nA} 1280 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1750 0 0 {name=MNS2
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1720 0 1 {name=l220 lab=SS}
C {devices/lab_pin.sym} 1620 1780 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 1620 1750 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l223 lab=IBIAS}
T {switch gate sink, 50 nA, closes the switch over about 1 us} 1540 1790 0 0 0.15 0.15 {}
T {Comparator: NMOS pair W 4 L 2 (8 um2, about 2 mV sigma), PMOS mirror load, PMOS common-source second stage.} 300 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1980 0 0 {name=MN1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l224 lab=O1}
C {devices/lab_pin.sym} 320 2010 0 1 {name=l225 lab=TL}
C {devices/lab_pin.sym} 320 1980 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 280 1980 0 0 {name=l227 lab=INP}
T {divider input} 240 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1980 0 0 {name=MN2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1950 0 1 {name=l228 lab=OD}
C {devices/lab_pin.sym} 580 2010 0 1 {name=l229 lab=TL}
C {devices/lab_pin.sym} 580 1980 0 1 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 540 1980 0 0 {name=l231 lab=VRF}
T {VREF input, through the kickback filter} 500 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1980 0 0 {name=MP1
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1950 0 1 {name=l232 lab=VREC}
C {devices/lab_pin.sym} 840 2010 0 1 {name=l233 lab=O1}
C {devices/lab_pin.sym} 840 1980 0 1 {name=l234 lab=VREC}
C {devices/lab_pin.sym} 800 1980 0 0 {name=l235 lab=OD}
T {load} 760 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1980 0 0 {name=MP2
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1950 0 1 {name=l236 lab=VREC}
C {devices/lab_pin.sym} 1100 2010 0 1 {name=l237 lab=OD}
C {devices/lab_pin.sym} 1100 1980 0 1 {name=l238 lab=VREC}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l239 lab=OD}
T {load diode} 1020 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1980 0 0 {name=MPE
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1950 0 1 {name=l240 lab=VREC}
C {devices/lab_pin.sym} 1360 2010 0 1 {name=l241 lab=O1}
C {devices/lab_pin.sym} 1360 1980 0 1 {name=l242 lab=VREC}
C {devices/lab_pin.sym} 1320 1980 0 0 {name=l243 lab=PDN}
T {holds O1 high in PD} 1280 2020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1980 0 0 {name=MP3
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1950 0 1 {name=l244 lab=VREC}
C {devices/lab_pin.sym} 1620 2010 0 1 {name=l245 lab=O2}
C {devices/lab_pin.sym} 1620 1980 0 1 {name=l246 lab=VREC}
C {devices/lab_pin.sym} 1580 1980 0 0 {name=l247 lab=O1}
T {second stage, same density as the load, so it trips at balance; at 0.42 x 0.84 it followed the tap-switch kick and PGOOD chattered at ff_hot} 1540 2020 0 0 0.15 0.15 {}
T {Kickback filter: the tap step at each PGOOD edge couples through the pair. RK and CK keep that charge local,} 300 280 0 0 0.25 0.25 {}
T {so the shared VREF moves by a few mV instead of 2 %.} 300 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 2210 0 0 {name=CK model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 2180 0 1 {name=l254 lab=VRF}
C {devices/lab_pin.sym} 820 2240 0 1 {name=l255 lab=VSS}
T {local VREF decoupling} 760 2250 0 0 0.15 0.15 {}
T {Logic PMOS are regular pfet_01v8 at L 0.35: an lvt pfet at L 0.35 leaks about 175 nA at ff_hot and would hold DL and O1 high.} 300 400 0 0 0.25 0.25 {}
T {ENS = REFOK and DLB. DLB rises about 0.7 us after PD is released or the bias starts, once the comparator has settled, so at power-on the delay runs while the reference settles and REFOK passes at once.} 300 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2440 0 0 {name=MIPP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2410 0 1 {name=l256 lab=VREC}
C {devices/lab_pin.sym} 320 2470 0 1 {name=l257 lab=PDN}
C {devices/lab_pin.sym} 320 2440 0 1 {name=l258 lab=VREC}
C {devices/lab_pin.sym} 280 2440 0 0 {name=l259 lab=PD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 2440 0 0 {name=MIPN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2410 0 1 {name=l260 lab=PDN}
C {devices/lab_pin.sym} 580 2470 0 1 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 580 2440 0 1 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 540 2440 0 0 {name=l263 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 820 2440 0 0 {name=MEP1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2410 0 1 {name=l264 lab=VREC}
C {devices/lab_pin.sym} 840 2470 0 1 {name=l265 lab=ENB}
C {devices/lab_pin.sym} 840 2440 0 1 {name=l266 lab=VREC}
C {devices/lab_pin.sym} 800 2440 0 0 {name=l267 lab=REFOK}
T {NAND of REFOK and DLB} 760 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2440 0 0 {name=MEP2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2410 0 1 {name=l268 lab=VREC}
C {devices/lab_pin.sym} 1100 2470 0 1 {name=l269 lab=ENB}
C {devices/lab_pin.sym} 1100 2440 0 1 {name=l270 lab=VREC}
C {devices/lab_pin.sym} 1060 2440 0 0 {name=l271 lab=DLB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 2440 0 0 {name=MEN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2410 0 1 {name=l272 lab=ENB}
C {devices/lab_pin.sym} 1360 2470 0 1 {name=l273 lab=EX}
C {devices/lab_pin.sym} 1360 2440 0 1 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 1320 2440 0 0 {name=l275 lab=REFOK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2440 0 0 {name=MEN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2410 0 1 {name=l276 lab=EX}
C {devices/lab_pin.sym} 1620 2470 0 1 {name=l277 lab=VSS}
C {devices/lab_pin.sym} 1620 2440 0 1 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 1580 2440 0 0 {name=l279 lab=DLB}
C {sky130_fd_pr/pfet_01v8.sym} 1860 2440 0 0 {name=MIEP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 2410 0 1 {name=l280 lab=VREC}
C {devices/lab_pin.sym} 1880 2470 0 1 {name=l281 lab=ENS}
C {devices/lab_pin.sym} 1880 2440 0 1 {name=l282 lab=VREC}
C {devices/lab_pin.sym} 1840 2440 0 0 {name=l283 lab=ENB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 2440 0 0 {name=MIEN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 2410 0 1 {name=l284 lab=ENS}
C {devices/lab_pin.sym} 2140 2470 0 1 {name=l285 lab=VSS}
C {devices/lab_pin.sym} 2140 2440 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 2100 2440 0 0 {name=l287 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 2380 2440 0 0 {name=MDP
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 2410 0 1 {name=l288 lab=VREC}
C {devices/lab_pin.sym} 2400 2470 0 1 {name=l289 lab=DL}
C {devices/lab_pin.sym} 2400 2440 0 1 {name=l290 lab=VREC}
C {devices/lab_pin.sym} 2360 2440 0 0 {name=l291 lab=PDN}
T {recharges DL at once in PD} 2320 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2610 0 0 {name=MDN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2580 0 1 {name=l292 lab=DL}
C {devices/lab_pin.sym} 320 2640 0 1 {name=l293 lab=DS}
C {devices/lab_pin.sym} 320 2610 0 1 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 280 2610 0 0 {name=l295 lab=PDN}
T {lets MN4 discharge DL once PD is low} 240 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2610 0 0 {name=CD model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 2580 0 1 {name=l296 lab=VREC}
C {devices/lab_pin.sym} 560 2640 0 1 {name=l297 lab=DL}
T {delay capacitor, tied to VREC so DL starts high at power-on} 500 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2610 0 0 {name=MIDP
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2580 0 1 {name=l298 lab=VREC}
C {devices/lab_pin.sym} 840 2640 0 1 {name=l299 lab=DLB}
C {devices/lab_pin.sym} 840 2610 0 1 {name=l300 lab=VREC}
C {devices/lab_pin.sym} 800 2610 0 0 {name=l301 lab=DL}
T {long, slow input} 760 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2610 0 0 {name=MIDN
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2580 0 1 {name=l302 lab=DLB}
C {devices/lab_pin.sym} 1100 2640 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1100 2610 0 1 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 1060 2610 0 0 {name=l305 lab=DL}
T {PGOOD = O2S and ENS. SW_N opens the switch at once through MPS and closes it through the 50 nA sink.} 300 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2840 0 0 {name=MGP1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2810 0 1 {name=l306 lab=VREC}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l307 lab=PGN}
C {devices/lab_pin.sym} 320 2840 0 1 {name=l308 lab=VREC}
C {devices/lab_pin.sym} 280 2840 0 0 {name=l309 lab=O2S}
T {NAND of O2S and ENS} 240 2880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2840 0 0 {name=MGP2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 2810 0 1 {name=l310 lab=VREC}
C {devices/lab_pin.sym} 580 2870 0 1 {name=l311 lab=PGN}
C {devices/lab_pin.sym} 580 2840 0 1 {name=l312 lab=VREC}
C {devices/lab_pin.sym} 540 2840 0 0 {name=l313 lab=ENS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 2840 0 0 {name=MGN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2810 0 1 {name=l314 lab=PGN}
C {devices/lab_pin.sym} 840 2870 0 1 {name=l315 lab=GX}
C {devices/lab_pin.sym} 840 2840 0 1 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 800 2840 0 0 {name=l317 lab=O2S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2840 0 0 {name=MGN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 2810 0 1 {name=l318 lab=GX}
C {devices/lab_pin.sym} 1100 2870 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 1100 2840 0 1 {name=l320 lab=VSS}
C {devices/lab_pin.sym} 1060 2840 0 0 {name=l321 lab=ENS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2840 0 0 {name=MOP
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 2810 0 1 {name=l322 lab=VREC}
C {devices/lab_pin.sym} 1360 2870 0 1 {name=l323 lab=PGOOD}
C {devices/lab_pin.sym} 1360 2840 0 1 {name=l324 lab=VREC}
C {devices/lab_pin.sym} 1320 2840 0 0 {name=l325 lab=PGN}
T {PGOOD driver} 1280 2880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2840 0 0 {name=MON
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2810 0 1 {name=l326 lab=PGOOD}
C {devices/lab_pin.sym} 1620 2870 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 1620 2840 0 1 {name=l328 lab=VSS}
C {devices/lab_pin.sym} 1580 2840 0 0 {name=l329 lab=PGN}
C {sky130_fd_pr/pfet_01v8.sym} 1860 2840 0 0 {name=MPS
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 2810 0 1 {name=l330 lab=VREC}
C {devices/lab_pin.sym} 1880 2870 0 1 {name=l331 lab=SW_N}
C {devices/lab_pin.sym} 1880 2840 0 1 {name=l332 lab=VREC}
C {devices/lab_pin.sym} 1840 2840 0 0 {name=l333 lab=PGOOD}
T {opens the switch fast} 1800 2880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 2840 0 0 {name=MNS1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 2810 0 1 {name=l334 lab=SW_N}
C {devices/lab_pin.sym} 2140 2870 0 1 {name=l335 lab=SS}
C {devices/lab_pin.sym} 2140 2840 0 1 {name=l336 lab=VSS}
C {devices/lab_pin.sym} 2100 2840 0 0 {name=l337 lab=PGOOD}
T {enables the slow pull-down} 2060 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 3070 0 0 {name=CW1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 3040 0 1 {name=l338 lab=PGOOD}
C {devices/lab_pin.sym} 300 3100 0 1 {name=l339 lab=VSS}
T {wire estimate to the PGOOD pin} 240 3110 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 3070 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 3040 0 1 {name=l340 lab=SW_N}
C {devices/lab_pin.sym} 560 3100 0 1 {name=l341 lab=VSS}
T {wire estimate to the load switch} 500 3110 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 3070 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 3040 0 1 {name=l342 lab=INP}
C {devices/lab_pin.sym} 820 3100 0 1 {name=l343 lab=VSS}
T {wire estimate, divider taps to the pair} 760 3110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 100 0 0 {name=RDT
L=1764
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l3000 lab=VREC}
C {devices/lab_pin.sym} 300 130 0 1 {name=l3001 lab=TA}
C {devices/lab_pin.sym} 280 100 0 0 {name=l3002 lab=VSS}
T {divider top, 1764 um} 240 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 100 0 0 {name=RDM
L=91
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 70 0 1 {name=l3010 lab=TA}
C {devices/lab_pin.sym} 560 130 0 1 {name=l3011 lab=TB}
C {devices/lab_pin.sym} 540 100 0 0 {name=l3012 lab=VSS}
T {hysteresis step, 91 um} 500 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 100 0 0 {name=RDB
L=1300
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l3020 lab=TB}
C {devices/lab_pin.sym} 820 130 0 1 {name=l3021 lab=VSS}
C {devices/lab_pin.sym} 800 100 0 0 {name=l3022 lab=VSS}
T {divider bottom, 26 units} 760 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 2210 0 0 {name=RK
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 2180 0 1 {name=l3030 lab=VREF}
C {devices/lab_pin.sym} 300 2240 0 1 {name=l3031 lab=VRF}
C {devices/lab_pin.sym} 280 2210 0 0 {name=l3032 lab=VSS}
T {kickback filter, 0.57 Mohm} 240 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1290 0 0 {name=CM model=cap_mim_m3_1 W=23.05 L=23.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1260 0 1 {name=l3033 lab=TA}
C {devices/lab_pin.sym} 1080 1320 0 1 {name=l3034 lab=TB}
T {hysteresis leg, 23.05 x 23.05 (1.06 pF), scaled with RDM} 1020 1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1290 0 0 {name=CB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1260 0 1 {name=l3035 lab=TB}
C {devices/lab_pin.sym} 1340 1320 0 1 {name=l3036 lab=VSS}
T {bottom leg, 4 x 4, the pair and tap switches make up the rest} 1280 1330 0 0 0.15 0.15 {}
T {Each leg carries a MIM capacitor so that C/R is the same in all three, counting the resistor ends, the tap switches and the pair on the rising tap.} 300 -140 0 0 0.25 0.25 {}
T {VREC to the rising tap is flat to 0.5 % up to 100 MHz in an AC run at tt. With PGOOD high the pair moves to TA, which then leads by 6 % above 3 MHz, so the falling threshold errs early.} 300 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 2840 0 0 {name=MTP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 2810 0 1 {name=l4000 lab=VREC}
C {devices/lab_pin.sym} 2660 2870 0 1 {name=l4001 lab=PGNL}
C {devices/lab_pin.sym} 2660 2840 0 1 {name=l4002 lab=VREC}
C {devices/lab_pin.sym} 2620 2840 0 0 {name=l4003 lab=PGOOD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 2840 0 0 {name=MTN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 2810 0 1 {name=l4004 lab=PGNL}
C {devices/lab_pin.sym} 2920 2870 0 1 {name=l4005 lab=VSS}
C {devices/lab_pin.sym} 2920 2840 0 1 {name=l4006 lab=VSS}
C {devices/lab_pin.sym} 2880 2840 0 0 {name=l4007 lab=PGOOD}
T {rising tap drive, one gate after PGOOD} 2580 2880 0 0 0.15 0.15 {}
T {The rising tap switch takes its gate from PGOOD through MTP and MTN, not from PGN, so the falling tap is connected before the rising one is released. With both taps open for a moment, the charge of MSB turning off reversed a slow crossing of VRISE and PGOOD dipped to 0.3 V for 5 ns.} 300 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3300 0 0 {name=MSP1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3270 0 1 {name=l5000 lab=VREC}
C {devices/lab_pin.sym} 320 3330 0 1 {name=l5001 lab=SP}
C {devices/lab_pin.sym} 320 3300 0 1 {name=l5002 lab=VREC}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l5003 lab=O2}
T {Schmitt pull-up, least size} 240 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 3300 0 0 {name=MSP2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 3270 0 1 {name=l5004 lab=SP}
C {devices/lab_pin.sym} 580 3330 0 1 {name=l5005 lab=X}
C {devices/lab_pin.sym} 580 3300 0 1 {name=l5006 lab=VREC}
C {devices/lab_pin.sym} 540 3300 0 0 {name=l5007 lab=O2}
T {Schmitt pull-up, least size} 500 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 3300 0 0 {name=MSN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 3270 0 1 {name=l5008 lab=X}
C {devices/lab_pin.sym} 840 3330 0 1 {name=l5009 lab=SN}
C {devices/lab_pin.sym} 840 3300 0 1 {name=l5010 lab=VSS}
C {devices/lab_pin.sym} 800 3300 0 0 {name=l5011 lab=O2}
T {Schmitt pull-down, least size} 760 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 3300 0 0 {name=MSN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 3270 0 1 {name=l5012 lab=SN}
C {devices/lab_pin.sym} 1100 3330 0 1 {name=l5013 lab=F}
C {devices/lab_pin.sym} 1100 3300 0 1 {name=l5014 lab=VSS}
C {devices/lab_pin.sym} 1060 3300 0 0 {name=l5015 lab=O2}
T {Schmitt pull-down, least size} 1020 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 3300 0 0 {name=MSPF
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 3270 0 1 {name=l5016 lab=F}
C {devices/lab_pin.sym} 1360 3330 0 1 {name=l5017 lab=SP}
C {devices/lab_pin.sym} 1360 3300 0 1 {name=l5018 lab=VREC}
C {devices/lab_pin.sym} 1320 3300 0 0 {name=l5019 lab=X}
T {feedback, sets VT-} 1280 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 3300 0 0 {name=MSNF
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 3270 0 1 {name=l5020 lab=SN}
C {devices/lab_pin.sym} 1620 3330 0 1 {name=l5021 lab=VREC}
C {devices/lab_pin.sym} 1620 3300 0 1 {name=l5022 lab=VSS}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l5023 lab=X}
T {feedback, sets VT+} 1540 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 3300 0 0 {name=MIP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 3270 0 1 {name=l5024 lab=VREC}
C {devices/lab_pin.sym} 1880 3330 0 1 {name=l5025 lab=O2S}
C {devices/lab_pin.sym} 1880 3300 0 1 {name=l5026 lab=VREC}
C {devices/lab_pin.sym} 1840 3300 0 0 {name=l5027 lab=X}
T {restores O2 polarity} 1800 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 3300 0 0 {name=MIN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 3270 0 1 {name=l5028 lab=O2S}
C {devices/lab_pin.sym} 2140 3330 0 1 {name=l5029 lab=VSS}
C {devices/lab_pin.sym} 2140 3300 0 1 {name=l5030 lab=VSS}
C {devices/lab_pin.sym} 2100 3300 0 0 {name=l5031 lab=X}
T {restores O2 polarity} 2060 3340 0 0 0.15 0.15 {}
T {Schmitt trigger on O2, starved at its foot: VT+ 1.10 V and VT- 0.70 V at VREC 1.48 V (tt, DC sweep of the trigger alone), so a kick of a few tens of mV on O2 when the taps change over cannot turn PGOOD back, and it draws no more than its foot's 40 to 80 nA while O2 passes.} 300 3200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 3300 0 0 {name=MSF
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 3270 0 1 {name=l5032 lab=F}
C {devices/lab_pin.sym} 2400 3330 0 1 {name=l5033 lab=VSS}
C {devices/lab_pin.sym} 2400 3300 0 1 {name=l5034 lab=VSS}
C {devices/lab_pin.sym} 2360 3300 0 0 {name=l5035 lab=IBIAS}
T {Schmitt foot, as MN3: every path of the trigger ends here, so it draws at most about half IBIAS} 2320 3340 0 0 0.15 0.15 {}
