v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -700 0 0 {name=p1 lab=RFP}
C {devices/iopin.sym} 0 -680 0 0 {name=p2 lab=RFN}
C {devices/iopin.sym} 0 -660 0 0 {name=p3 lab=VREC}
C {devices/iopin.sym} 0 -640 0 0 {name=p4 lab=VSS}
T {differential-drive rectifier, two stacked bridges} 0 -800 0 0 0.4 0.4 {}
T {Each bridge is a cross-coupled pair of CMOS inverters whose gates take the opposite RF phase,
so the conducting devices see the full differential swing and the threshold drop cancels
("High-efficiency Rectifier for Passive RF Energy Harvesting Devices", Section 3, Fig. 1). Sizes were set at ss_cold
with 251 uW delivered into 15 kohm parallel 10 pF, changing one device pair at a time (PCE 74 % with the sizes shown).
Differential input 105 fF parallel 3.5 kohm at ss_cold, 109 fF parallel 3.3 kohm at tt.} 0 -760 0 0 0.25 0.25 {}
T {stage 1 (VSS to MID)} 160 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -420 0 0 {name=C1A model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l1 lab=A1}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l2 lab=RFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -420 0 0 {name=C1B model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -450 0 0 {name=l3 lab=B1}
C {devices/lab_pin.sym} 500 -390 0 0 {name=l4 lab=RFN}
T {21 x 21 um, 0.90 pF (0.79 pF at low cap):
over ten times the 58 fF that node A1 or B1
loads it with at most (ff_hot, over the swing)} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1PA
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=MID}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=B1}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=A1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=MID}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M1PB
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 520 -230 0 1 {name=l9 lab=MID}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l11 lab=B1}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l12 lab=MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1NA
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=A1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=B1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M1NB
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=B1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=A1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
T {W 20: W 30 lost 2 points at ss_cold} 250 -160 0 0 0.2 0.2 {}
T {lvt NMOS W 10: W 5 lost 10 points
at ss_cold} 250 40 0 0 0.2 0.2 {}
T {stage 2 (MID to VREC)} 960 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -420 0 0 {name=C2A model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -450 0 0 {name=l21 lab=A2}
C {devices/lab_pin.sym} 1000 -390 0 0 {name=l22 lab=RFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -420 0 0 {name=C2B model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -450 0 0 {name=l23 lab=B2}
C {devices/lab_pin.sym} 1300 -390 0 0 {name=l24 lab=RFN}
T {24 x 24 um, 1.17 pF (1.04 pF at low cap):
over ten times the 73 fF of node A2 or B2} 1040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M2PA
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l25 lab=VREC}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l26 lab=B2}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l27 lab=A2}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l28 lab=VREC}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M2PB
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l29 lab=VREC}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l30 lab=A2}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l31 lab=B2}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l32 lab=VREC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2NA
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l33 lab=A2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=B2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l35 lab=MID}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 lab=MID}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M2NB
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l37 lab=B2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l38 lab=A2}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l39 lab=MID}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l40 lab=MID}
T {W 30: the stage-2 PMOS has the least gate
drive at ss_cold; W 20 lost 5 points there,
and W 40 gained 2, within the settling spread} 1050 -160 0 0 0.2 0.2 {}
T {W 10 in deep n-well, p-well on MID (own source),
so the upper bridge has no body effect;
W 15 lost 8 points at ss_cold} 1050 40 0 0 0.2 0.2 {}
T {Wire loads and the deep n-well junctions come from the extracted layout. Magic's sky130 extraction gives
linear capacitors for these junctions (0.12 fF/um2 of area: p-well on MID to deep n-well on VREC, and deep
n-well to substrate), and no diode, so none is drawn here and LVS compares the transistors and MIMs alone.} 0 170 0 0 0.18 0.18 {}
