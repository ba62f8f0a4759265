v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=vc}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=vc_mid}
C {devices/opin.sym} -200 -80 0 0 {name=p3 lab=vtn}
C {devices/opin.sym} -200 -120 0 0 {name=p4 lab=itq}
C {devices/ipin.sym} -200 -160 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=B0
L=1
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
spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 10 uA} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -60 0 0 {name=T1
L=1
W=1.5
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
C {devices/lab_pin.sym} 640 -90 0 1 {name=l5 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {3 uA tail, vc side: with vc at vc_mid the output is the floor plus 3 uA, near 5 MHz at tt} 680 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 0 {name=T2
L=1
W=7.5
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
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l9 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {15 uA tail, vc_mid side: sets the top of the tuning current, 19.5 uA} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=M1
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l15 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {V/I pair, vc side} 1520 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=M2
L=1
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
spiceprefix=X}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l18 sig_type=std_logic lab=vc_mid}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l19 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {V/I pair, reference side, 2.5 times M1: with vc preset at vc_mid the master starts 3 % above 5 MHz at tt and 6 % below at ss_hot, so that the worst pull-in, ss_hot to 5.5 MHz against ff_cold to 4.5 MHz, is balanced} 260 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -260 0 0 {name=MR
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
spiceprefix=X}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l23 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {degeneration, about 20 kOhm at tt, gated from vdd, so the span is 0.4 V of vc at tt and wider at 1.6 V} 680 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -260 0 0 {name=P1
L=1
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {mirror diode, wide for a low Vdsat} 1100 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -260 0 0 {name=P2
L=1
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l29 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l30 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1480 -290 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {tuning current out, 1:1, wide so vtn reaches 1.36 V at ss, 100 C and 1.6 V} 1520 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -460 0 0 {name=P3
L=1
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l41 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l42 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {the tuning current again, for the Q tail} 1100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -460 0 0 {name=D3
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -490 0 1 {name=l45 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l46 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1480 -430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Q tail diode} 1520 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -660 0 0 {name=Q1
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -690 0 1 {name=l49 sig_type=std_logic lab=itq}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l50 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Q tail current out, 1:1} 260 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -860 0 0 {name=MN
L=1
W=0.75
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
C {devices/lab_pin.sym} 220 -890 0 1 {name=l60 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -860 0 1 {name=l63 sig_type=std_logic lab=vss}
T {floor of the tuning current, 1.5 uA, so ff and -20 C still reach 4.05 MHz} 260 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -860 0 0 {name=DR
L=4
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -890 0 1 {name=l64 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l65 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 640 -830 0 1 {name=l66 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 640 -860 0 1 {name=l67 sig_type=std_logic lab=vss}
T {vtn diode, same L as the units' degeneration so its threshold tracks theirs; vtn spans about 1.0 to 1.44 V at ss and 100 C} 680 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -860 0 0 {name=RL
L=4
W=1.2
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
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l68 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1020 -860 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -830 0 1 {name=l70 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 1060 -860 0 1 {name=l71 sig_type=std_logic lab=vss}
T {series triode, gated from vdd: vtn rises by the tuning current times this R, which falls where vdd and mobility are high, so the range tracks the corners} 1100 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -860 0 0 {name=SF
L=0.5
W=6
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
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l73 sig_type=std_logic lab=vc_mid}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l74 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l75 sig_type=std_logic lab=vss}
T {replica of a unit pair's source, at the A pair's current density} 1520 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1060 0 0 {name=SS1
L=1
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
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1090 0 1 {name=l76 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 180 -1060 0 0 {name=l77 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1060 0 1 {name=l79 sig_type=std_logic lab=vss}
T {10 uA for the replica follower} 260 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1060 0 0 {name=SS2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l80 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l81 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l83 sig_type=std_logic lab=vss}
T {sinks the tuning current again, 1:1 with the Q diode, so the follower keeps 10 uA} 680 -1080 0 0 0.25 0.25 {}
