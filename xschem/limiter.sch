v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VREC}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=VSENSE}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=REFOK}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
T {Bias from IBIAS} -400 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 -100 0 0 {name=MB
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
model=nfet_01v8
spiceprefix=X
}
T {IBIAS diode, 100 nA} -420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 -100 0 0 {name=MN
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
model=nfet_01v8
spiceprefix=X
}
T {half of IBIAS, 50 nA} -260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -100 0 0 {name=MZ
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
model=pfet_01v8
spiceprefix=X
}
T {PMOS diode, 50 nA} -100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MT
L=2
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
T {tail, twice MZ: 100 nA} 60 -60 0 0 0.2 0.2 {}
T {Five-transistor OTA} 280 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M1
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt pair in its own well: tail stays near 0.93 V, so MT keeps headroom at VREC 1.5 V} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -100 0 0 {name=M2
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {VREF side drives the shunt gate} 420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=M3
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
T {lvt load: MIR stays below TAIL with FLOOR under it} 260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 60 0 0 {name=M4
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
T {output sink, pulls GATE down to FLOOR} 420 100 0 0 0.2 0.2 {}
T {Shunt gate floor} 640 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 60 0 0 {name=MF1
L=0.15
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {replica of MSH carrying the tail: GATE rests on FLOOR, where MSH draws about 20 nA} 620 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 60 0 0 {name=MF2
L=0.15
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {repeated, six times MSH in all} 780 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=MF3
L=0.15
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {repeated, six times MSH in all} 940 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 60 0 0 {name=MF4
L=0.15
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {repeated, six times MSH in all} 1100 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MF5
L=0.15
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {repeated, six times MSH in all} 1260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 60 0 0 {name=MF6
L=0.15
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {repeated, six times MSH in all} 1420 100 0 0 0.2 0.2 {}
T {Shunt and Miller capacitor} 1160 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -100 0 0 {name=MSH
L=0.15
W=400
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {shunt: 0.5 mA at 0.58 V gate (tt), 0.64 V (ss_cold); short L so that DIBL adds to a fast VREC step} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -100 0 0 {name=CM model=cap_mim_m3_1 W=35 L=36 MF=1 spiceprefix=X}
T {Miller, 2.5 pF, bottom plate on VREC. GATE follows a fast VREC step; more would slow VREC when the loop takes over} 1300 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -100 0 0 {name=Cw1
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
T {wire estimate, GATE across MSH and CM} 1460 -60 0 0 0.2 0.2 {}
T {Onset clamp, active while REFOK is low} 1160 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 240 0 0 {name=MIP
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
model=pfet_01v8
spiceprefix=X
}
T {REFOK inverter} 1140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 340 0 0 {name=MIN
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
model=nfet_01v8
spiceprefix=X
}
T {} 1140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 240 0 0 {name=MOS
L=0.15
W=4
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
T {onset switch} 1300 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 240 0 0 {name=MOD
L=0.35
W=8
nf=2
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
T {onset diode: MSH takes 0.6 mA at VREC 1.90 V (ss_cold), 1.80 V (tt), 1.64 V (ff_hot)} 1460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 240 0 0 {name=MPD
L=2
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
T {discharges the charge that CM couples onto GATE at power-up, so VREC does not stall near 0.7 V} 1620 280 0 0 0.2 0.2 {}
T {Sense divider 23:12 and its capacitive twin} -400 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -380 420 0 0 {name=RT1
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {res_xhigh_po 0.35 x 75 um, 430 kohm each; 15 Mohm in all, 0.1 uA at 1.5 V} -420 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -320 420 0 0 {name=RT2
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -260 420 0 0 {name=RT3
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -200 420 0 0 {name=RT4
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -140 420 0 0 {name=RT5
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -80 420 0 0 {name=RT6
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -20 420 0 0 {name=RT7
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 420 0 0 {name=RT8
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 420 0 0 {name=RT9
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 420 0 0 {name=RT10
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 420 0 0 {name=RT11
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 280 420 0 0 {name=RT12
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 420 0 0 {name=RT13
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 420 0 0 {name=RT14
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 420 0 0 {name=RT15
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 420 0 0 {name=RT16
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 420 0 0 {name=RT17
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 420 0 0 {name=RT18
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 420 0 0 {name=RT19
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 420 0 0 {name=RT20
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 420 0 0 {name=RT21
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 420 0 0 {name=RT22
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 940 420 0 0 {name=RT23
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -380 580 0 0 {name=RB1
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -320 580 0 0 {name=RB2
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -260 580 0 0 {name=RB3
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -200 580 0 0 {name=RB4
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -140 580 0 0 {name=RB5
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -80 580 0 0 {name=RB6
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -20 580 0 0 {name=RB7
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 580 0 0 {name=RB8
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 580 0 0 {name=RB9
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 580 0 0 {name=RB10
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 580 0 0 {name=RB11
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 280 580 0 0 {name=RB12
L=75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 580 0 0 {name=CFF model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
T {feed-forward, CFF RTOP = CBOT RBOT with M1 gate, wire and resistor capacitance in CBOT} 360 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 580 0 0 {name=CBOT model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
T {} 520 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 580 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
T {wire estimate, TAP to M1} 680 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 -130 0 1 {name=l104 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -360 -70 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 -100 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l107 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -200 -130 0 1 {name=l108 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -200 -70 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 -100 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l111 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -40 -130 0 1 {name=l112 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} -40 -70 0 1 {name=l113 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l114 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l115 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l116 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l117 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l118 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l119 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l120 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l121 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l122 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l123 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l124 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l125 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l126 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l127 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 320 30 0 1 {name=l128 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 320 90 0 1 {name=l129 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 320 60 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 60 0 0 {name=l131 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 480 30 0 1 {name=l132 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 480 90 0 1 {name=l133 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 480 60 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 60 0 0 {name=l135 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 680 30 0 1 {name=l136 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 680 90 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 60 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 60 0 0 {name=l139 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 840 30 0 1 {name=l140 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 840 90 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 60 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 60 0 0 {name=l143 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l144 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1000 90 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 60 0 0 {name=l147 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l148 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l151 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l152 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l155 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l156 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1480 90 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 60 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l159 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l160 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l163 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l164 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=l165 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l166 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l168 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l169 sig_type=std_logic lab=REFOKB}
C {devices/lab_pin.sym} 1200 240 0 1 {name=l170 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1160 240 0 0 {name=l171 sig_type=std_logic lab=REFOK}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l172 sig_type=std_logic lab=REFOKB}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 340 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l175 sig_type=std_logic lab=REFOK}
C {devices/lab_pin.sym} 1360 210 0 1 {name=l176 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1360 270 0 1 {name=l177 sig_type=std_logic lab=ONSET}
C {devices/lab_pin.sym} 1360 240 0 1 {name=l178 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l179 sig_type=std_logic lab=REFOK}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l180 sig_type=std_logic lab=ONSET}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l181 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l182 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l183 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1680 210 0 1 {name=l184 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1680 270 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 240 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 240 0 0 {name=l187 sig_type=std_logic lab=REFOKB}
C {devices/lab_pin.sym} -380 390 0 1 {name=l188 sig_type=std_logic lab=VSENSE}
C {devices/lab_pin.sym} -380 450 0 1 {name=l189 sig_type=std_logic lab=RT1}
C {devices/lab_pin.sym} -400 420 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 390 0 1 {name=l191 sig_type=std_logic lab=RT1}
C {devices/lab_pin.sym} -320 450 0 1 {name=l192 sig_type=std_logic lab=RT2}
C {devices/lab_pin.sym} -340 420 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 390 0 1 {name=l194 sig_type=std_logic lab=RT2}
C {devices/lab_pin.sym} -260 450 0 1 {name=l195 sig_type=std_logic lab=RT3}
C {devices/lab_pin.sym} -280 420 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 390 0 1 {name=l197 sig_type=std_logic lab=RT3}
C {devices/lab_pin.sym} -200 450 0 1 {name=l198 sig_type=std_logic lab=RT4}
C {devices/lab_pin.sym} -220 420 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 390 0 1 {name=l200 sig_type=std_logic lab=RT4}
C {devices/lab_pin.sym} -140 450 0 1 {name=l201 sig_type=std_logic lab=RT5}
C {devices/lab_pin.sym} -160 420 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 390 0 1 {name=l203 sig_type=std_logic lab=RT5}
C {devices/lab_pin.sym} -80 450 0 1 {name=l204 sig_type=std_logic lab=RT6}
C {devices/lab_pin.sym} -100 420 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 390 0 1 {name=l206 sig_type=std_logic lab=RT6}
C {devices/lab_pin.sym} -20 450 0 1 {name=l207 sig_type=std_logic lab=RT7}
C {devices/lab_pin.sym} -40 420 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 390 0 1 {name=l209 sig_type=std_logic lab=RT7}
C {devices/lab_pin.sym} 40 450 0 1 {name=l210 sig_type=std_logic lab=RT8}
C {devices/lab_pin.sym} 20 420 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 390 0 1 {name=l212 sig_type=std_logic lab=RT8}
C {devices/lab_pin.sym} 100 450 0 1 {name=l213 sig_type=std_logic lab=RT9}
C {devices/lab_pin.sym} 80 420 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 390 0 1 {name=l215 sig_type=std_logic lab=RT9}
C {devices/lab_pin.sym} 160 450 0 1 {name=l216 sig_type=std_logic lab=RT10}
C {devices/lab_pin.sym} 140 420 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 390 0 1 {name=l218 sig_type=std_logic lab=RT10}
C {devices/lab_pin.sym} 220 450 0 1 {name=l219 sig_type=std_logic lab=RT11}
C {devices/lab_pin.sym} 200 420 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 390 0 1 {name=l221 sig_type=std_logic lab=RT11}
C {devices/lab_pin.sym} 280 450 0 1 {name=l222 sig_type=std_logic lab=RT12}
C {devices/lab_pin.sym} 260 420 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 390 0 1 {name=l224 sig_type=std_logic lab=RT12}
C {devices/lab_pin.sym} 340 450 0 1 {name=l225 sig_type=std_logic lab=RT13}
C {devices/lab_pin.sym} 320 420 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 390 0 1 {name=l227 sig_type=std_logic lab=RT13}
C {devices/lab_pin.sym} 400 450 0 1 {name=l228 sig_type=std_logic lab=RT14}
C {devices/lab_pin.sym} 380 420 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 390 0 1 {name=l230 sig_type=std_logic lab=RT14}
C {devices/lab_pin.sym} 460 450 0 1 {name=l231 sig_type=std_logic lab=RT15}
C {devices/lab_pin.sym} 440 420 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 390 0 1 {name=l233 sig_type=std_logic lab=RT15}
C {devices/lab_pin.sym} 520 450 0 1 {name=l234 sig_type=std_logic lab=RT16}
C {devices/lab_pin.sym} 500 420 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 390 0 1 {name=l236 sig_type=std_logic lab=RT16}
C {devices/lab_pin.sym} 580 450 0 1 {name=l237 sig_type=std_logic lab=RT17}
C {devices/lab_pin.sym} 560 420 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 390 0 1 {name=l239 sig_type=std_logic lab=RT17}
C {devices/lab_pin.sym} 640 450 0 1 {name=l240 sig_type=std_logic lab=RT18}
C {devices/lab_pin.sym} 620 420 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 390 0 1 {name=l242 sig_type=std_logic lab=RT18}
C {devices/lab_pin.sym} 700 450 0 1 {name=l243 sig_type=std_logic lab=RT19}
C {devices/lab_pin.sym} 680 420 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 390 0 1 {name=l245 sig_type=std_logic lab=RT19}
C {devices/lab_pin.sym} 760 450 0 1 {name=l246 sig_type=std_logic lab=RT20}
C {devices/lab_pin.sym} 740 420 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 390 0 1 {name=l248 sig_type=std_logic lab=RT20}
C {devices/lab_pin.sym} 820 450 0 1 {name=l249 sig_type=std_logic lab=RT21}
C {devices/lab_pin.sym} 800 420 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 390 0 1 {name=l251 sig_type=std_logic lab=RT21}
C {devices/lab_pin.sym} 880 450 0 1 {name=l252 sig_type=std_logic lab=RT22}
C {devices/lab_pin.sym} 860 420 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 390 0 1 {name=l254 sig_type=std_logic lab=RT22}
C {devices/lab_pin.sym} 940 450 0 1 {name=l255 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 920 420 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 550 0 1 {name=l257 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -380 610 0 1 {name=l258 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} -400 580 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 550 0 1 {name=l260 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} -320 610 0 1 {name=l261 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} -340 580 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 550 0 1 {name=l263 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} -260 610 0 1 {name=l264 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} -280 580 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 550 0 1 {name=l266 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} -200 610 0 1 {name=l267 sig_type=std_logic lab=RB4}
C {devices/lab_pin.sym} -220 580 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 550 0 1 {name=l269 sig_type=std_logic lab=RB4}
C {devices/lab_pin.sym} -140 610 0 1 {name=l270 sig_type=std_logic lab=RB5}
C {devices/lab_pin.sym} -160 580 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 550 0 1 {name=l272 sig_type=std_logic lab=RB5}
C {devices/lab_pin.sym} -80 610 0 1 {name=l273 sig_type=std_logic lab=RB6}
C {devices/lab_pin.sym} -100 580 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 550 0 1 {name=l275 sig_type=std_logic lab=RB6}
C {devices/lab_pin.sym} -20 610 0 1 {name=l276 sig_type=std_logic lab=RB7}
C {devices/lab_pin.sym} -40 580 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 550 0 1 {name=l278 sig_type=std_logic lab=RB7}
C {devices/lab_pin.sym} 40 610 0 1 {name=l279 sig_type=std_logic lab=RB8}
C {devices/lab_pin.sym} 20 580 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 550 0 1 {name=l281 sig_type=std_logic lab=RB8}
C {devices/lab_pin.sym} 100 610 0 1 {name=l282 sig_type=std_logic lab=RB9}
C {devices/lab_pin.sym} 80 580 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 550 0 1 {name=l284 sig_type=std_logic lab=RB9}
C {devices/lab_pin.sym} 160 610 0 1 {name=l285 sig_type=std_logic lab=RB10}
C {devices/lab_pin.sym} 140 580 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 550 0 1 {name=l287 sig_type=std_logic lab=RB10}
C {devices/lab_pin.sym} 220 610 0 1 {name=l288 sig_type=std_logic lab=RB11}
C {devices/lab_pin.sym} 200 580 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 550 0 1 {name=l290 sig_type=std_logic lab=RB11}
C {devices/lab_pin.sym} 280 610 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 580 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 550 0 1 {name=l293 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 400 610 0 1 {name=l294 sig_type=std_logic lab=VSENSE}
C {devices/lab_pin.sym} 560 550 0 1 {name=l295 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 560 610 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 550 0 1 {name=l297 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 720 610 0 1 {name=l298 sig_type=std_logic lab=VSS}
