v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=vtap}
C {devices/opin.sym} -200 -120 0 0 {name=p4 lab=idet}
C {devices/opin.sym} -200 -240 0 0 {name=p7 lab=idet2}
C {devices/ipin.sym} -200 -280 0 0 {name=p8 lab=rst_n}
C {devices/iopin.sym} -200 -160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -60 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l1 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l2 sig_type=std_logic lab=in_p}
T {0.51 pF with the top plate on the gate, passes 0.88 of the swing for about 62 fF of input load} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -60 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l3 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l4 sig_type=std_logic lab=in_n}
T {as C1} 680 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 0 {name=M1
L=5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l5 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l6 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 um2 of gate for matching, long, so it stays in square law and its signal current is a few uA} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=M2
L=5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l9 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l10 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as M1} 1520 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=M3
L=10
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
spiceprefix=X}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l13 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l14 sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l15 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pseudo-resistor of about 0.5 MOhm, input corner near 450 kHz. Its rectification lifts the gate by 7 mV with signal, a quarter of the signal term.} 260 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -260 0 0 {name=M4
L=10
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
spiceprefix=X}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l17 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l18 sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l19 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as M3} 680 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -260 0 0 {name=M5
L=5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l22 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {copies the vtap current density} 1100 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -260 0 0 {name=M6
L=8
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1480 -290 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {large for matching of the replica current} 1520 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=M7
L=8
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l29 sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {as M6} 260 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -460 0 0 {name=M8
L=10
W=2.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -490 0 1 {name=l33 sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 600 -460 0 0 {name=l34 sig_type=std_logic lab=rgate}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l35 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 640 -460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {five times M3, sets its overdrive and so the corner} 680 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -460 0 0 {name=M9
L=5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l37 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l38 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as M5, holds the replica source at vtap} 1100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1060 0 0 {name=M1B
L=5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1090 0 1 {name=l90 sig_type=std_logic lab=idet2}
C {devices/lab_pin.sym} 180 -1060 0 0 {name=l91 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1060 0 1 {name=l93 sig_type=std_logic lab=vss}
T {copy of M1 for the fast amplitude path} 260 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1060 0 0 {name=M2B
L=5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l94 sig_type=std_logic lab=idet2}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l95 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l97 sig_type=std_logic lab=vss}
T {copy of M2} 680 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1060 0 0 {name=MRI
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
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -1090 0 1 {name=l98 sig_type=std_logic lab=det_reset}
C {devices/lab_pin.sym} 1020 -1060 0 0 {name=l99 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -1060 0 1 {name=l101 sig_type=std_logic lab=vss}
T {reset inverter} 1100 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1060 0 0 {name=MRIP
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
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1090 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -1060 0 0 {name=l103 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1480 -1030 0 1 {name=l104 sig_type=std_logic lab=det_reset}
C {devices/lab_pin.sym} 1480 -1060 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {reset inverter} 1520 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1260 0 0 {name=MSP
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1290 0 1 {name=l106 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 180 -1260 0 0 {name=l107 sig_type=std_logic lab=det_reset}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l108 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 220 -1260 0 1 {name=l109 sig_type=std_logic lab=vss}
T {ties the gate to vtap in reset, so the coupling capacitor is charged before release} 260 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1260 0 0 {name=MSN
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1290 0 1 {name=l110 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 600 -1260 0 0 {name=l111 sig_type=std_logic lab=det_reset}
C {devices/lab_pin.sym} 640 -1230 0 1 {name=l112 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 640 -1260 0 1 {name=l113 sig_type=std_logic lab=vss}
T {as MSP} 680 -1280 0 0 0.25 0.25 {}
