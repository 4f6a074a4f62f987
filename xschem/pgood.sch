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
T {Divider: 63 equal 0.35 x 50 um units (23 Mohm, 65 nA at 1.5 V). Rising tap TB = 26/63, falling tap TA = 28/63,} 300 -200 0 0 0.25 0.25 {}
T {so VRISE = 2.42 VREF (1.46 V) and VFALL = 2.17 VREF (1.31 V). Units are interleaved in one row so the ratio only sees gradients.} 300 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 100 0 0 {name=RD1
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l1 lab=DB1}
C {devices/lab_pin.sym} 300 130 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l3 lab=VSS}
T {divider unit} 240 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 100 0 0 {name=RD2
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 70 0 1 {name=l4 lab=DB2}
C {devices/lab_pin.sym} 560 130 0 1 {name=l5 lab=DB1}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=VSS}
T {divider unit} 500 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 100 0 0 {name=RD3
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l7 lab=DB3}
C {devices/lab_pin.sym} 820 130 0 1 {name=l8 lab=DB2}
C {devices/lab_pin.sym} 800 100 0 0 {name=l9 lab=VSS}
T {divider unit} 760 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 100 0 0 {name=RD4
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l10 lab=DB4}
C {devices/lab_pin.sym} 1080 130 0 1 {name=l11 lab=DB3}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l12 lab=VSS}
T {divider unit} 1020 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 100 0 0 {name=RD5
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l13 lab=DB5}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l14 lab=DB4}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l15 lab=VSS}
T {divider unit} 1280 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 100 0 0 {name=RD6
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l16 lab=DB6}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l17 lab=DB5}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l18 lab=VSS}
T {divider unit} 1540 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 100 0 0 {name=RD7
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 70 0 1 {name=l19 lab=DB7}
C {devices/lab_pin.sym} 1860 130 0 1 {name=l20 lab=DB6}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l21 lab=VSS}
T {divider unit} 1800 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 100 0 0 {name=RD8
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l22 lab=DB8}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l23 lab=DB7}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l24 lab=VSS}
T {divider unit} 2060 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2380 100 0 0 {name=RD9
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 70 0 1 {name=l25 lab=DB9}
C {devices/lab_pin.sym} 2380 130 0 1 {name=l26 lab=DB8}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l27 lab=VSS}
T {divider unit} 2320 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 270 0 0 {name=RD10
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 240 0 1 {name=l28 lab=DB10}
C {devices/lab_pin.sym} 300 300 0 1 {name=l29 lab=DB9}
C {devices/lab_pin.sym} 280 270 0 0 {name=l30 lab=VSS}
T {divider unit} 240 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 270 0 0 {name=RD11
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 240 0 1 {name=l31 lab=DB11}
C {devices/lab_pin.sym} 560 300 0 1 {name=l32 lab=DB10}
C {devices/lab_pin.sym} 540 270 0 0 {name=l33 lab=VSS}
T {divider unit} 500 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 270 0 0 {name=RD12
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 240 0 1 {name=l34 lab=DB12}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 lab=DB11}
C {devices/lab_pin.sym} 800 270 0 0 {name=l36 lab=VSS}
T {divider unit} 760 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 270 0 0 {name=RD13
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 240 0 1 {name=l37 lab=DB13}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l38 lab=DB12}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l39 lab=VSS}
T {divider unit} 1020 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 270 0 0 {name=RD14
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 240 0 1 {name=l40 lab=DB14}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l41 lab=DB13}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l42 lab=VSS}
T {divider unit} 1280 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 270 0 0 {name=RD15
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 240 0 1 {name=l43 lab=DB15}
C {devices/lab_pin.sym} 1600 300 0 1 {name=l44 lab=DB14}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l45 lab=VSS}
T {divider unit} 1540 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 270 0 0 {name=RD16
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l46 lab=DB16}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l47 lab=DB15}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l48 lab=VSS}
T {divider unit} 1800 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 270 0 0 {name=RD17
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l49 lab=DB17}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l50 lab=DB16}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l51 lab=VSS}
T {divider unit} 2060 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2380 270 0 0 {name=RD18
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 240 0 1 {name=l52 lab=DB18}
C {devices/lab_pin.sym} 2380 300 0 1 {name=l53 lab=DB17}
C {devices/lab_pin.sym} 2360 270 0 0 {name=l54 lab=VSS}
T {divider unit} 2320 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 440 0 0 {name=RD19
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 410 0 1 {name=l55 lab=DB19}
C {devices/lab_pin.sym} 300 470 0 1 {name=l56 lab=DB18}
C {devices/lab_pin.sym} 280 440 0 0 {name=l57 lab=VSS}
T {divider unit} 240 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 440 0 0 {name=RD20
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 410 0 1 {name=l58 lab=DB20}
C {devices/lab_pin.sym} 560 470 0 1 {name=l59 lab=DB19}
C {devices/lab_pin.sym} 540 440 0 0 {name=l60 lab=VSS}
T {divider unit} 500 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 440 0 0 {name=RD21
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 410 0 1 {name=l61 lab=DB21}
C {devices/lab_pin.sym} 820 470 0 1 {name=l62 lab=DB20}
C {devices/lab_pin.sym} 800 440 0 0 {name=l63 lab=VSS}
T {divider unit} 760 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 440 0 0 {name=RD22
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 410 0 1 {name=l64 lab=DB22}
C {devices/lab_pin.sym} 1080 470 0 1 {name=l65 lab=DB21}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l66 lab=VSS}
T {divider unit} 1020 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 440 0 0 {name=RD23
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 410 0 1 {name=l67 lab=DB23}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l68 lab=DB22}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l69 lab=VSS}
T {divider unit} 1280 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 440 0 0 {name=RD24
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 410 0 1 {name=l70 lab=DB24}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l71 lab=DB23}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l72 lab=VSS}
T {divider unit} 1540 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 440 0 0 {name=RD25
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 410 0 1 {name=l73 lab=DB25}
C {devices/lab_pin.sym} 1860 470 0 1 {name=l74 lab=DB24}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l75 lab=VSS}
T {divider unit} 1800 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 440 0 0 {name=RD26
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l76 lab=TB}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l77 lab=DB25}
C {devices/lab_pin.sym} 2100 440 0 0 {name=l78 lab=VSS}
T {divider unit} 2060 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2380 440 0 0 {name=RD27
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 410 0 1 {name=l79 lab=DM1}
C {devices/lab_pin.sym} 2380 470 0 1 {name=l80 lab=TB}
C {devices/lab_pin.sym} 2360 440 0 0 {name=l81 lab=VSS}
T {divider unit} 2320 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 610 0 0 {name=RD28
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 580 0 1 {name=l82 lab=TA}
C {devices/lab_pin.sym} 300 640 0 1 {name=l83 lab=DM1}
C {devices/lab_pin.sym} 280 610 0 0 {name=l84 lab=VSS}
T {divider unit} 240 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 610 0 0 {name=RD29
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 580 0 1 {name=l85 lab=DT1}
C {devices/lab_pin.sym} 560 640 0 1 {name=l86 lab=TA}
C {devices/lab_pin.sym} 540 610 0 0 {name=l87 lab=VSS}
T {divider unit} 500 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 610 0 0 {name=RD30
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 580 0 1 {name=l88 lab=DT2}
C {devices/lab_pin.sym} 820 640 0 1 {name=l89 lab=DT1}
C {devices/lab_pin.sym} 800 610 0 0 {name=l90 lab=VSS}
T {divider unit} 760 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 610 0 0 {name=RD31
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 580 0 1 {name=l91 lab=DT3}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l92 lab=DT2}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l93 lab=VSS}
T {divider unit} 1020 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 610 0 0 {name=RD32
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 580 0 1 {name=l94 lab=DT4}
C {devices/lab_pin.sym} 1340 640 0 1 {name=l95 lab=DT3}
C {devices/lab_pin.sym} 1320 610 0 0 {name=l96 lab=VSS}
T {divider unit} 1280 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 610 0 0 {name=RD33
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 580 0 1 {name=l97 lab=DT5}
C {devices/lab_pin.sym} 1600 640 0 1 {name=l98 lab=DT4}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l99 lab=VSS}
T {divider unit} 1540 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 610 0 0 {name=RD34
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 580 0 1 {name=l100 lab=DT6}
C {devices/lab_pin.sym} 1860 640 0 1 {name=l101 lab=DT5}
C {devices/lab_pin.sym} 1840 610 0 0 {name=l102 lab=VSS}
T {divider unit} 1800 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 610 0 0 {name=RD35
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l103 lab=DT7}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l104 lab=DT6}
C {devices/lab_pin.sym} 2100 610 0 0 {name=l105 lab=VSS}
T {divider unit} 2060 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2380 610 0 0 {name=RD36
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 580 0 1 {name=l106 lab=DT8}
C {devices/lab_pin.sym} 2380 640 0 1 {name=l107 lab=DT7}
C {devices/lab_pin.sym} 2360 610 0 0 {name=l108 lab=VSS}
T {divider unit} 2320 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 780 0 0 {name=RD37
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 750 0 1 {name=l109 lab=DT9}
C {devices/lab_pin.sym} 300 810 0 1 {name=l110 lab=DT8}
C {devices/lab_pin.sym} 280 780 0 0 {name=l111 lab=VSS}
T {divider unit} 240 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 780 0 0 {name=RD38
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 750 0 1 {name=l112 lab=DT10}
C {devices/lab_pin.sym} 560 810 0 1 {name=l113 lab=DT9}
C {devices/lab_pin.sym} 540 780 0 0 {name=l114 lab=VSS}
T {divider unit} 500 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 780 0 0 {name=RD39
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 750 0 1 {name=l115 lab=DT11}
C {devices/lab_pin.sym} 820 810 0 1 {name=l116 lab=DT10}
C {devices/lab_pin.sym} 800 780 0 0 {name=l117 lab=VSS}
T {divider unit} 760 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 780 0 0 {name=RD40
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 750 0 1 {name=l118 lab=DT12}
C {devices/lab_pin.sym} 1080 810 0 1 {name=l119 lab=DT11}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l120 lab=VSS}
T {divider unit} 1020 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 780 0 0 {name=RD41
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l121 lab=DT13}
C {devices/lab_pin.sym} 1340 810 0 1 {name=l122 lab=DT12}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l123 lab=VSS}
T {divider unit} 1280 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 780 0 0 {name=RD42
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 750 0 1 {name=l124 lab=DT14}
C {devices/lab_pin.sym} 1600 810 0 1 {name=l125 lab=DT13}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l126 lab=VSS}
T {divider unit} 1540 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 780 0 0 {name=RD43
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 750 0 1 {name=l127 lab=DT15}
C {devices/lab_pin.sym} 1860 810 0 1 {name=l128 lab=DT14}
C {devices/lab_pin.sym} 1840 780 0 0 {name=l129 lab=VSS}
T {divider unit} 1800 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 780 0 0 {name=RD44
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l130 lab=DT16}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l131 lab=DT15}
C {devices/lab_pin.sym} 2100 780 0 0 {name=l132 lab=VSS}
T {divider unit} 2060 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2380 780 0 0 {name=RD45
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 750 0 1 {name=l133 lab=DT17}
C {devices/lab_pin.sym} 2380 810 0 1 {name=l134 lab=DT16}
C {devices/lab_pin.sym} 2360 780 0 0 {name=l135 lab=VSS}
T {divider unit} 2320 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 950 0 0 {name=RD46
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 920 0 1 {name=l136 lab=DT18}
C {devices/lab_pin.sym} 300 980 0 1 {name=l137 lab=DT17}
C {devices/lab_pin.sym} 280 950 0 0 {name=l138 lab=VSS}
T {divider unit} 240 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 950 0 0 {name=RD47
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 920 0 1 {name=l139 lab=DT19}
C {devices/lab_pin.sym} 560 980 0 1 {name=l140 lab=DT18}
C {devices/lab_pin.sym} 540 950 0 0 {name=l141 lab=VSS}
T {divider unit} 500 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 950 0 0 {name=RD48
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 920 0 1 {name=l142 lab=DT20}
C {devices/lab_pin.sym} 820 980 0 1 {name=l143 lab=DT19}
C {devices/lab_pin.sym} 800 950 0 0 {name=l144 lab=VSS}
T {divider unit} 760 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 950 0 0 {name=RD49
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 920 0 1 {name=l145 lab=DT21}
C {devices/lab_pin.sym} 1080 980 0 1 {name=l146 lab=DT20}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l147 lab=VSS}
T {divider unit} 1020 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 950 0 0 {name=RD50
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 920 0 1 {name=l148 lab=DT22}
C {devices/lab_pin.sym} 1340 980 0 1 {name=l149 lab=DT21}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l150 lab=VSS}
T {divider unit} 1280 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 950 0 0 {name=RD51
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 920 0 1 {name=l151 lab=DT23}
C {devices/lab_pin.sym} 1600 980 0 1 {name=l152 lab=DT22}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l153 lab=VSS}
T {divider unit} 1540 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 950 0 0 {name=RD52
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 920 0 1 {name=l154 lab=DT24}
C {devices/lab_pin.sym} 1860 980 0 1 {name=l155 lab=DT23}
C {devices/lab_pin.sym} 1840 950 0 0 {name=l156 lab=VSS}
T {divider unit} 1800 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 950 0 0 {name=RD53
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 920 0 1 {name=l157 lab=DT25}
C {devices/lab_pin.sym} 2120 980 0 1 {name=l158 lab=DT24}
C {devices/lab_pin.sym} 2100 950 0 0 {name=l159 lab=VSS}
T {divider unit} 2060 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2380 950 0 0 {name=RD54
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 920 0 1 {name=l160 lab=DT26}
C {devices/lab_pin.sym} 2380 980 0 1 {name=l161 lab=DT25}
C {devices/lab_pin.sym} 2360 950 0 0 {name=l162 lab=VSS}
T {divider unit} 2320 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1120 0 0 {name=RD55
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1090 0 1 {name=l163 lab=DT27}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l164 lab=DT26}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l165 lab=VSS}
T {divider unit} 240 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 1120 0 0 {name=RD56
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 1090 0 1 {name=l166 lab=DT28}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l167 lab=DT27}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l168 lab=VSS}
T {divider unit} 500 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 1120 0 0 {name=RD57
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l169 lab=DT29}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l170 lab=DT28}
C {devices/lab_pin.sym} 800 1120 0 0 {name=l171 lab=VSS}
T {divider unit} 760 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1120 0 0 {name=RD58
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1090 0 1 {name=l172 lab=DT30}
C {devices/lab_pin.sym} 1080 1150 0 1 {name=l173 lab=DT29}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l174 lab=VSS}
T {divider unit} 1020 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 1120 0 0 {name=RD59
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 1090 0 1 {name=l175 lab=DT31}
C {devices/lab_pin.sym} 1340 1150 0 1 {name=l176 lab=DT30}
C {devices/lab_pin.sym} 1320 1120 0 0 {name=l177 lab=VSS}
T {divider unit} 1280 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 1120 0 0 {name=RD60
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 1090 0 1 {name=l178 lab=DT32}
C {devices/lab_pin.sym} 1600 1150 0 1 {name=l179 lab=DT31}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l180 lab=VSS}
T {divider unit} 1540 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 1120 0 0 {name=RD61
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 1090 0 1 {name=l181 lab=DT33}
C {devices/lab_pin.sym} 1860 1150 0 1 {name=l182 lab=DT32}
C {devices/lab_pin.sym} 1840 1120 0 0 {name=l183 lab=VSS}
T {divider unit} 1800 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2120 1120 0 0 {name=RD62
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l184 lab=DT34}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l185 lab=DT33}
C {devices/lab_pin.sym} 2100 1120 0 0 {name=l186 lab=VSS}
T {divider unit} 2060 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2380 1120 0 0 {name=RD63
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2380 1090 0 1 {name=l187 lab=VREC}
C {devices/lab_pin.sym} 2380 1150 0 1 {name=l188 lab=DT34}
C {devices/lab_pin.sym} 2360 1120 0 0 {name=l189 lab=VSS}
T {divider unit} 2320 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1290 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1260 0 1 {name=l190 lab=VREC}
C {devices/lab_pin.sym} 300 1320 0 1 {name=l191 lab=TA}
T {feed-forward, cancels the tap lag from poly and gate capacitance} 240 1330 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 540 1520 0 0 {name=l199 lab=PGN}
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
T {second stage, same density as the load, so it trips at balance} 1540 2020 0 0 0.15 0.15 {}
T {Kickback filter: the tap step at each PGOOD edge couples through the pair. RK and CK keep that charge local,} 300 280 0 0 0.25 0.25 {}
T {so the shared VREF moves by a few mV instead of 2 %.} 300 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 2210 0 0 {name=RK1
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 2180 0 1 {name=l248 lab=VREF}
C {devices/lab_pin.sym} 300 2240 0 1 {name=l249 lab=NK1}
C {devices/lab_pin.sym} 280 2210 0 0 {name=l250 lab=VSS}
T {filter unit} 240 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 2210 0 0 {name=RK2
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 2180 0 1 {name=l251 lab=NK1}
C {devices/lab_pin.sym} 560 2240 0 1 {name=l252 lab=VRF}
C {devices/lab_pin.sym} 540 2210 0 0 {name=l253 lab=VSS}
T {filter unit} 500 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 2210 0 0 {name=CK model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 2180 0 1 {name=l254 lab=VRF}
C {devices/lab_pin.sym} 820 2240 0 1 {name=l255 lab=VSS}
T {local VREF decoupling} 760 2250 0 0 0.15 0.15 {}
T {Logic PMOS are regular pfet_01v8 at L 0.35: an lvt pfet at L 0.35 leaks about 175 nA at ff_hot and would hold DL and O1 high.} 300 400 0 0 0.25 0.25 {}
T {EN = REFOK and not PD. ENS rises about 0.7 us after EN, once the comparator has settled, and falls at once with EN.} 300 340 0 0 0.25 0.25 {}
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
T {NAND of REFOK and PDN} 760 2480 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 1060 2440 0 0 {name=l271 lab=PDN}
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
C {devices/lab_pin.sym} 1580 2440 0 0 {name=l279 lab=PDN}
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
C {devices/lab_pin.sym} 1880 2470 0 1 {name=l281 lab=EN}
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
C {devices/lab_pin.sym} 2140 2410 0 1 {name=l284 lab=EN}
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
C {devices/lab_pin.sym} 2360 2440 0 0 {name=l291 lab=EN}
T {recharges DL at once} 2320 2480 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 280 2610 0 0 {name=l295 lab=EN}
T {lets MN4 discharge DL} 240 2650 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 840 2640 0 1 {name=l299 lab=ENS}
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
C {devices/lab_pin.sym} 1100 2580 0 1 {name=l302 lab=ENS}
C {devices/lab_pin.sym} 1100 2640 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1100 2610 0 1 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 1060 2610 0 0 {name=l305 lab=DL}
T {PGOOD = O2 and ENS. SW_N opens the switch at once through MPS and closes it through the 50 nA sink.} 300 400 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 280 2840 0 0 {name=l309 lab=O2}
T {NAND of O2 and ENS} 240 2880 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 800 2840 0 0 {name=l317 lab=O2}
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
