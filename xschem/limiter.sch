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
C {devices/lab_pin.sym} -360 -130 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -360 -70 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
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
C {devices/lab_pin.sym} -200 -130 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -200 -70 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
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
C {devices/lab_pin.sym} -40 -130 0 1 {name=l9 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} -40 -70 0 1 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} -40 -100 0 1 {name=l11 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l12 sig_type=std_logic lab=PBIAS}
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
C {devices/lab_pin.sym} 120 -130 0 1 {name=l13 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l15 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l16 sig_type=std_logic lab=PBIAS}
T {tail, twice MZ: 100 nA} 60 -60 0 0 0.2 0.2 {}
T {Five-transistor OTA} 280 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M1
L=2
W=8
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l18 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l20 sig_type=std_logic lab=TAP}
T {lvt pair in its own well, so MT keeps headroom at 1.5 V; W 8 keeps its gm/I up with 3 uA of boost in the tail} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -100 0 0 {name=M2
L=2
W=8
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
C {devices/lab_pin.sym} 480 -130 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l22 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l24 sig_type=std_logic lab=VREF}
T {VREF side drives the shunt gate; a 0.57 Mohm and 0.1 pF filter on its gate loaded VREF and slowed its settling after a 1 us ramp at ss_cold from 4.1 to 5.5 us} 420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=M3
L=2
W=8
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l25 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 320 90 0 1 {name=l26 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 320 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 60 0 0 {name=l28 sig_type=std_logic lab=MIR}
T {lvt mirror, sources on FLOOR; W 8 keeps MIR low enough that M1 stays saturated with 3 uA in the tail} 260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 60 0 0 {name=M4
L=2
W=8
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
C {devices/lab_pin.sym} 480 30 0 1 {name=l29 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 480 90 0 1 {name=l30 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 480 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 60 0 0 {name=l32 sig_type=std_logic lab=MIR}
T {output sink, holds the idle gate on FLOOR} 420 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 60 0 0 {name=MF1
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 680 30 0 1 {name=l33 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 680 90 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 60 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 60 0 0 {name=l36 sig_type=std_logic lab=FLOOR}
T {six times the shunt at its L: idle shunt 1/6 of the tail} 620 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 60 0 0 {name=MF2
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 840 30 0 1 {name=l37 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 840 90 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 60 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 60 0 0 {name=l40 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=MF3
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1000 30 0 1 {name=l41 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1000 90 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 60 0 0 {name=l44 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 1140 60 0 0 {name=MF4
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1160 30 0 1 {name=l45 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l48 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MF5
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1320 30 0 1 {name=l49 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l52 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 1460 60 0 0 {name=MF6
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1480 30 0 1 {name=l53 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1480 90 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 60 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l56 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=MF7
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1640 30 0 1 {name=l57 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 60 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l60 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 1780 60 0 0 {name=MF8
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1800 30 0 1 {name=l61 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1800 90 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 60 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l64 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 1940 60 0 0 {name=MF9
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1960 30 0 1 {name=l65 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 1960 90 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 60 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l68 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=MF10
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 2120 30 0 1 {name=l69 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l72 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 2260 60 0 0 {name=MF11
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 2280 30 0 1 {name=l73 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 2280 90 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 60 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 60 0 0 {name=l76 sig_type=std_logic lab=FLOOR}
C {sky130_fd_pr/nfet_01v8.sym} 2420 60 0 0 {name=MF12
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 2440 30 0 1 {name=l77 sig_type=std_logic lab=FLOOR}
C {devices/lab_pin.sym} 2440 90 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2440 60 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 60 0 0 {name=l80 sig_type=std_logic lab=FLOOR}
T {Shunt and Miller capacitor} 1160 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -100 0 0 {name=MSH1
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l81 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l84 sig_type=std_logic lab=GATE}
T {shunt W 200 in two, 50 um fingers; L 0.35 as the floor, because at 0.15 DIBL at 1.5 to 1.9 V on the drain multiplied the idle current by 4 to 5 at ff_hot and left the OTA sink in triode} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -100 0 0 {name=MSH2
L=0.35
W=100
nf=2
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
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l85 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1360 -70 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -100 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l88 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -100 0 0 {name=CM1 model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l89 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l90 sig_type=std_logic lab=VREC}
T {Miller 3.7 pF in three parts (the kit draws at most 30 um), bottom plate on VREC: the gate follows most of a fast VREC step, which sets the peak after a field step; 5 pF stalled start-up near VREC 0.6 V before MPF} 1860 -60 0 0 0.2 0.2 {}
T {Onset clamp, active while REFOK is low} 2480 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 240 0 0 {name=MIP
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
C {devices/lab_pin.sym} 2520 210 0 1 {name=l93 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l94 sig_type=std_logic lab=REFOKB}
C {devices/lab_pin.sym} 2520 240 0 1 {name=l95 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 2480 240 0 0 {name=l96 sig_type=std_logic lab=REFOK}
T {REFOK inverter} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 340 0 0 {name=MIN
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
C {devices/lab_pin.sym} 2520 310 0 1 {name=l97 sig_type=std_logic lab=REFOKB}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 340 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 340 0 0 {name=l100 sig_type=std_logic lab=REFOK}
C {sky130_fd_pr/pfet_01v8.sym} 2660 240 0 0 {name=MOS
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
C {devices/lab_pin.sym} 2680 210 0 1 {name=l101 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 2680 270 0 1 {name=l102 sig_type=std_logic lab=ONSET}
C {devices/lab_pin.sym} 2680 240 0 1 {name=l103 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 2640 240 0 0 {name=l104 sig_type=std_logic lab=REFOK}
T {onset switch, off once REFOK is high} 2620 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 240 0 0 {name=MOD
L=0.23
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
C {devices/lab_pin.sym} 2840 210 0 1 {name=l105 sig_type=std_logic lab=ONSET}
C {devices/lab_pin.sym} 2840 270 0 1 {name=l106 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2840 240 0 1 {name=l107 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 2800 240 0 0 {name=l108 sig_type=std_logic lab=GATE}
T {onset diode, L 0.23: against MPF and RPD it holds VREC at 1.60 V (ss_cold) and 1.33 V (ff_hot) at -6 dBm, under the 1.65 V that PGOOD may rise at} 2780 280 0 0 0.2 0.2 {}
T {Sense divider 23:12} -400 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -380 420 0 0 {name=RT1
L=862.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -380 390 0 1 {name=l113 sig_type=std_logic lab=VSENSE}
C {devices/lab_pin.sym} -380 450 0 1 {name=l114 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} -400 420 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {top leg 2 x 862.5 um, 23 units of 75 um, 9.9 Mohm} -420 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -320 420 0 0 {name=RT2
L=862.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 390 0 1 {name=l116 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} -320 450 0 1 {name=l117 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -340 420 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -260 420 0 0 {name=RB
L=900
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -260 390 0 1 {name=l119 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} -260 450 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 420 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {bottom 900 um, 12 units; the end resistance shifts the ratio by 5 ppm} -300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 420 0 0 {name=CFF model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 390 0 1 {name=l122 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 400 450 0 1 {name=l123 sig_type=std_logic lab=VSENSE}
T {feed-forward, CFF RTOP = CBOT RBOT with the gate in CBOT} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 420 0 0 {name=CBOT model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 390 0 1 {name=l124 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 560 450 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {Tail boost, active once REFOK is high} 1160 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 700 0 0 {name=MR
L=0.7
W=0.84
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
C {devices/lab_pin.sym} 1200 670 0 1 {name=l128 sig_type=std_logic lab=BOOSTL}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 700 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l131 sig_type=std_logic lab=GATE}
T {shunt copy, about 1/500 of its current; at ten times this size the copy of the onset-level shunt current kicked VREF 1 % off when RAMP let it in, 1.5 us after REFOK} 1140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 700 0 0 {name=MRS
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
C {devices/lab_pin.sym} 1360 670 0 1 {name=l132 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 1360 730 0 1 {name=l133 sig_type=std_logic lab=BOOSTN}
C {devices/lab_pin.sym} 1360 700 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l135 sig_type=std_logic lab=RAMP}
T {off until REFOK, so the onset clamp sees the plain tail} 1300 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MRD
L=2
W=4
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
C {devices/lab_pin.sym} 1520 670 0 1 {name=l136 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l137 sig_type=std_logic lab=BOOST}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l138 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l139 sig_type=std_logic lab=BOOST}
T {boost diode} 1460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 700 0 0 {name=MRT
L=2
W=4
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
C {devices/lab_pin.sym} 1680 670 0 1 {name=l140 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1680 730 0 1 {name=l141 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1680 700 0 1 {name=l142 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1640 700 0 0 {name=l143 sig_type=std_logic lab=BOOST}
T {adds the shunt copy to the tail, so the loop speeds up as the field rises} 1620 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 700 0 0 {name=MRK
L=20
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
C {devices/lab_pin.sym} 1840 670 0 1 {name=l220 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1840 730 0 1 {name=l221 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1840 700 0 1 {name=l222 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1800 700 0 0 {name=l223 sig_type=std_logic lab=BOOST}
T {about 5 % of the boost into MIR, so a larger tail pulls GATE down a little; without it the tail raised GATE, a larger copy fed GATE back into itself, and the loop gain no longer read as negative feedback at 10 Hz} 1780 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -100 0 0 {name=CM2 model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -130 0 1 {name=l144 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l145 sig_type=std_logic lab=VREC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -100 0 0 {name=CM3 model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l146a sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2060 -70 0 1 {name=l146b sig_type=std_logic lab=VREC}
C {sky130_fd_pr/nfet_01v8.sym} 1180 880 0 0 {name=MRL
L=4
W=20
nf=4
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
C {devices/lab_pin.sym} 1200 850 0 1 {name=l146 sig_type=std_logic lab=BOOSTN}
C {devices/lab_pin.sym} 1200 910 0 1 {name=l147 sig_type=std_logic lab=BOOSTL}
C {devices/lab_pin.sym} 1200 880 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 880 0 0 {name=l149 sig_type=std_logic lab=IBIAS}
T {boost limit, twenty times MB: at most 3 uA, because an unbounded boost latched GATE near 1.2 V with the input pair in triode (tens of uA in the tail)} 1140 920 0 0 0.2 0.2 {}
T {Boost ramp, so the tail does not step at the REFOK edge} 1160 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1100 0 0 {name=MCS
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
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l200 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l201 sig_type=std_logic lab=RAMPS}
C {devices/lab_pin.sym} 1200 1100 0 1 {name=l202 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l203 sig_type=std_logic lab=PBIAS}
T {one MZ unit, 50 nA} 1140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1100 0 0 {name=MCW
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=l204 sig_type=std_logic lab=RAMPS}
C {devices/lab_pin.sym} 1360 1130 0 1 {name=l205 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1360 1100 0 1 {name=l206 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=l207 sig_type=std_logic lab=REFOKB}
T {on once REFOK is high} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MCR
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
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l208 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l211 sig_type=std_logic lab=REFOKB}
T {clears RAMP while REFOK is low} 1460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1100 0 0 {name=MCC
L=2.5
W=5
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
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1100 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 1100 0 0 {name=l215 sig_type=std_logic lab=RAMP}
T {gate capacitor, about 0.1 pF: RAMP rises near 0.6 V/us, so the boost comes in about 0.7 us after REFOK, soon enough to take over from the onset clamp} 1620 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 240 0 0 {name=MPF
L=0.25
W=10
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
C {devices/lab_pin.sym} 3160 210 0 1 {name=l300 sig_type=std_logic lab=PDR}
C {devices/lab_pin.sym} 3160 270 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 240 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 240 0 0 {name=l303 sig_type=std_logic lab=REFOKB}
T {gate pull-down before REFOK, lvt W 10 with its gate on REFOKB; the long device it replaces (W 0.5 L 4) let the Miller capacitors lift GATE to 60 to 90 mV under VREC near 0.7 V} 3100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3300 240 0 0 {name=RPD
L=8.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 210 0 1 {name=l304 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 3300 270 0 1 {name=l305 sig_type=std_logic lab=PDR}
C {devices/lab_pin.sym} 3280 240 0 0 {name=l306 sig_type=std_logic lab=VSS}
T {50 kohm in the drain sets the onset level with MOD (about 11 uA at the onset level); in the source it cut MPF's drive near VREC 0.6 V} 3260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 240 0 0 {name=CRB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3460 210 0 1 {name=l307 sig_type=std_logic lab=REFOKB}
C {devices/lab_pin.sym} 3460 270 0 1 {name=l308 sig_type=std_logic lab=VREC}
T {0.2 pF from VREC: REFOKB follows VREC from the first RF cycle, before the REFOK inverter has drive and while REFOK floats} 3420 280 0 0 0.2 0.2 {}
