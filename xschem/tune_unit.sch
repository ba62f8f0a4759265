v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=a_p}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=a_n}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=b_p}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=b_n}
C {devices/opin.sym} -200 -160 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -200 -240 0 0 {name=p7 lab=vtn}
C {devices/ipin.sym} -200 -280 0 0 {name=p8 lab=vqn}
C {devices/ipin.sym} -200 -320 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -200 -360 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -200 -400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 -440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MB0
L=2
W=10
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
T {bias diode, 10 uA; every nfet mirror of the unit is 2 um long, 4x the area of a 1 um mirror, because their errors set the output common mode} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -60 0 0 {name=MA1
L=0.5
W=15.6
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
C {devices/lab_pin.sym} 640 -90 0 1 {name=l5 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l6 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {A pair, moderate inversion, same density as the first cut at 1.3x current} 680 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 0 {name=MA2
L=0.5
W=15.6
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
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l9 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l10 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {A pair, 4 fingers} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=MRA
L=4
W=3.84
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
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l13 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l15 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {A degeneration, triode, kept at the first cut's size so 5 MHz sits at the same overdrive while the pairs carry 1.3x} 1520 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=TA1
L=2
W=26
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
C {devices/lab_pin.sym} 220 -290 0 1 {name=l17 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {A tail, 26 uA, 2.6x the diode, Vdsat near 0.12 V} 260 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -260 0 0 {name=TA2
L=2
W=26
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
C {devices/lab_pin.sym} 640 -290 0 1 {name=l21 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {A tail, 26 uA} 680 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -260 0 0 {name=MB1
L=0.5
W=20.8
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
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l25 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l26 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l27 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {B pair, 4/3 of A at the same density: the ratio that puts the slave cutoff on 5 MHz with the extracted units} 1100 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -260 0 0 {name=MB2
L=0.5
W=20.8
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
C {devices/lab_pin.sym} 1480 -290 0 1 {name=l29 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l30 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l31 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {B pair, 4/3 of A} 1520 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -460 0 0 {name=MRB
L=4
W=5.12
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
C {devices/lab_pin.sym} 220 -490 0 1 {name=l33 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l34 sig_type=std_logic lab=vtn}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l35 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {B degeneration, 4/3 of A} 260 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -460 0 0 {name=TB1
L=2
W=34.68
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
C {devices/lab_pin.sym} 640 -490 0 1 {name=l37 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 600 -460 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -460 0 1 {name=l40 sig_type=std_logic lab=vss}
T {B tail, 34.7 uA, 4/3 of A} 680 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -460 0 0 {name=TB2
L=2
W=34.68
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
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l41 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {B tail, 34.7 uA} 1100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -460 0 0 {name=MQ1
L=4
W=1.3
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
C {devices/lab_pin.sym} 1480 -490 0 1 {name=l45 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l46 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1480 -430 0 1 {name=l47 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Q pair, cross-coupled, weak enough that a uA of Q current moves the phase by a few degrees} 1520 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -660 0 0 {name=MQ2
L=4
W=1.3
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
C {devices/lab_pin.sym} 220 -690 0 1 {name=l49 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l50 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l51 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Q pair} 260 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -660 0 0 {name=TQ
L=2
W=2.6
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
C {devices/lab_pin.sym} 640 -690 0 1 {name=l53 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l54 sig_type=std_logic lab=vqn}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -660 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Q tail, 1.3x the vqn diode, scaled with the pairs so vqn keeps its value} 680 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -660 0 0 {name=NP
L=2
W=26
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
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l57 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 -630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l60 sig_type=std_logic lab=vss}
T {26 uA for the fixed load bias; its error alone moved the output common mode by 6.5 mV sigma at 1 um} 1100 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -660 0 0 {name=PB
L=2
W=26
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
C {devices/lab_pin.sym} 1480 -630 0 1 {name=l61 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1440 -660 0 0 {name=l62 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 -690 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -660 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {fixed load diode, 26 uA} 1520 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -860 0 0 {name=PL1
L=2
W=49.8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l65 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 -890 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -860 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {fixed load, the pair current less the common-mode load's 13 uA, long for output resistance} 260 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -860 0 0 {name=PL2
L=2
W=49.8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -830 0 1 {name=l69 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l70 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 640 -890 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -860 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {fixed load} 680 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -860 0 0 {name=PC1
L=2
W=52
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -830 0 1 {name=l73 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1020 -860 0 0 {name=l74 sig_type=std_logic lab=cmy}
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -860 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {common-mode load, 13 uA at balance, 1:1 with the sense diode} 1100 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -860 0 0 {name=PC2
L=2
W=52
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l77 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l78 sig_type=std_logic lab=cmy}
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {common-mode load} 1520 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1060 0 0 {name=C1
L=1
W=5.2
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
C {devices/lab_pin.sym} 220 -1090 0 1 {name=l81 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 180 -1060 0 0 {name=l82 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l83 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 220 -1060 0 1 {name=l84 sig_type=std_logic lab=vss}
T {CMFB sense, out_p side} 260 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1060 0 0 {name=C2
L=1
W=5.2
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
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l85 sig_type=std_logic lab=cmy}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l86 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l87 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l88 sig_type=std_logic lab=vss}
T {CMFB sense, reference side} 680 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1060 0 0 {name=C3
L=1
W=5.2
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
C {devices/lab_pin.sym} 1060 -1090 0 1 {name=l89 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 1020 -1060 0 0 {name=l90 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l91 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 1060 -1060 0 1 {name=l92 sig_type=std_logic lab=vss}
T {CMFB sense, out_n side} 1100 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1060 0 0 {name=C4
L=1
W=5.2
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
C {devices/lab_pin.sym} 1480 -1090 0 1 {name=l93 sig_type=std_logic lab=cmy}
C {devices/lab_pin.sym} 1440 -1060 0 0 {name=l94 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1480 -1030 0 1 {name=l95 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 1480 -1060 0 1 {name=l96 sig_type=std_logic lab=vss}
T {CMFB sense, reference side} 1520 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1260 0 0 {name=TC1
L=2
W=13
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
C {devices/lab_pin.sym} 220 -1290 0 1 {name=l97 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 180 -1260 0 0 {name=l98 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1260 0 1 {name=l100 sig_type=std_logic lab=vss}
T {CMFB tail, 13 uA} 260 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1260 0 0 {name=TC2
L=2
W=13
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
C {devices/lab_pin.sym} 640 -1290 0 1 {name=l101 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 600 -1260 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 640 -1230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1260 0 1 {name=l104 sig_type=std_logic lab=vss}
T {CMFB tail, 13 uA} 680 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1260 0 0 {name=PX
L=2
W=52
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -1230 0 1 {name=l105 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 1020 -1260 0 0 {name=l106 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 1060 -1290 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1260 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {sense diode, out side, low Vov so cmx stays high at ss and 1.6 V} 1100 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1260 0 0 {name=PY
L=2
W=52
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1230 0 1 {name=l109 sig_type=std_logic lab=cmy}
C {devices/lab_pin.sym} 1440 -1260 0 0 {name=l110 sig_type=std_logic lab=cmy}
C {devices/lab_pin.sym} 1480 -1290 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1260 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {sense diode, reference side, drives the common-mode loads} 1520 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1460 0 0 {name=CP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1490 0 1 {name=l113 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 200 -1430 0 1 {name=l114 sig_type=std_logic lab=vss}
T {integrating capacitor, 2.0 pF} 260 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -1460 0 0 {name=CN model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1490 0 1 {name=l115 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 620 -1430 0 1 {name=l116 sig_type=std_logic lab=vss}
T {integrating capacitor, 2.0 pF} 680 -1480 0 0 0.25 0.25 {}
