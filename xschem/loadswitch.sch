v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {load switch} 0 -180 0 0 0.4 0.4 {}
T {W 10 um: under 2 mV drop at 3 uA
with 1.1 V of gate drive at ss_cold,
and off leakage well inside 0.1 uA} 260 -40 0 0 0.25 0.25 {}
T {body on VREC, so the drain diode never
forward-biases while VOUT sits below VREC} 260 30 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -120 0 0 {name=p1 lab=VREC}
C {devices/iopin.sym} 0 -100 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} 0 -80 0 0 {name=p3 lab=SW_N}
C {devices/iopin.sym} 0 -60 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VREC}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=VOUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=VREC}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=SW_N}
