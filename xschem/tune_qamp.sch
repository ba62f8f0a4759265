v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=iosc}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=iref}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=qint}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=itq}
C {devices/ipin.sym} -200 -160 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=vtap}
C {devices/opin.sym} -200 -240 0 0 {name=p7 lab=vqn}
C {devices/iopin.sym} -200 -280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p9 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p10 lab=iosc2}
C {devices/ipin.sym} -200 -400 0 0 {name=p11 lab=iref2}
C {devices/ipin.sym} -200 -440 0 0 {name=p12 lab=rst_n}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=K1
L=0.5
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l1 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference cascode, holds both detector drains one Vgs below vcm} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -60 0 0 {name=K2
L=0.5
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l5 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=iosc}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {error cascode, the same, so the error node's level does not reach the detectors} 680 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=P1
L=1
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l10 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {reference detector diode, 100 uA with Vov near 0.2 V} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -60 0 0 {name=P2
L=1
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {mirror of the reference into the error node} 1520 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=R1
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
spiceprefix=X}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l17 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {proportional resistor under the integrator, about 30 kOhm at tt: its source sits on vss, so its overdrive is vdd less Vt at every corner and the zero stays near 50 kHz} 260 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -260 0 0 {name=CR
L=10
W=12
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
C {devices/lab_pin.sym} 640 -290 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l22 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ripple filter on the error node, 1 pF against the detectors' 2f current} 680 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -260 0 0 {name=C1
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l25 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l26 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l27 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l28 sig_type=std_logic lab=z}
T {Q integrator, about 9.2 pF: n-well in accumulation under a gate at qint, well on z near 0 V, so C holds over the corners} 1100 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -260 0 0 {name=C2
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l29 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l30 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1480 -290 0 1 {name=l31 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l32 sig_type=std_logic lab=z}
T {Q integrator} 1520 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=C3
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l33 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l34 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l35 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l36 sig_type=std_logic lab=z}
T {Q integrator} 260 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -460 0 0 {name=C4
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l37 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 600 -460 0 0 {name=l38 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 640 -490 0 1 {name=l39 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 640 -460 0 1 {name=l40 sig_type=std_logic lab=z}
T {Q integrator} 680 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -460 0 0 {name=RF
L=4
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
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l41 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l43 sig_type=std_logic lab=ef}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {ripple filter resistor, about 110 kOhm at tt, so the pole stays near 300 kHz at ss and 100 C} 1100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -460 0 0 {name=CF
L=10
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
C {devices/lab_pin.sym} 1480 -490 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l46 sig_type=std_logic lab=ef}
C {devices/lab_pin.sym} 1480 -430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l48 sig_type=std_logic lab=vss}
T {ripple filter, 0.85 pF, pole near 600 kHz} 1520 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -660 0 0 {name=S1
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
C {devices/lab_pin.sym} 220 -690 0 1 {name=l49 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l50 sig_type=std_logic lab=ef}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l51 sig_type=std_logic lab=itq}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {steering pair, error side, a third of XS2, so the preset at balance is a quarter of the tail, half the tuning current} 260 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -660 0 0 {name=S2
L=1
W=15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -690 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l54 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l55 sig_type=std_logic lab=itq}
C {devices/lab_pin.sym} 640 -660 0 1 {name=l56 sig_type=std_logic lab=vss}
T {steering pair, reference side, balanced at vtap where the nfet resistors stay on at 1.6 V} 680 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -660 0 0 {name=P3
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -630 0 1 {name=l57 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l58 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {Q current diode} 1100 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -660 0 0 {name=P4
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -630 0 1 {name=l61 sig_type=std_logic lab=vqn}
C {devices/lab_pin.sym} 1440 -660 0 0 {name=l62 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1480 -690 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -660 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {Q current out, 1:1} 1520 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -860 0 0 {name=QD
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -890 0 1 {name=l65 sig_type=std_logic lab=vqn}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l66 sig_type=std_logic lab=vqn}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -860 0 1 {name=l68 sig_type=std_logic lab=vss}
T {vqn diode, the units' Q tails mirror it 1:1} 260 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -860 0 0 {name=K3
L=0.5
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
C {devices/lab_pin.sym} 640 -890 0 1 {name=l69 sig_type=std_logic lab=fast_ref}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l70 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 640 -830 0 1 {name=l71 sig_type=std_logic lab=iref2}
C {devices/lab_pin.sym} 640 -860 0 1 {name=l72 sig_type=std_logic lab=vss}
T {fast path, reference cascode} 680 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -860 0 0 {name=K4
L=0.5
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
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l73 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1020 -860 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1060 -830 0 1 {name=l75 sig_type=std_logic lab=iosc2}
C {devices/lab_pin.sym} 1060 -860 0 1 {name=l76 sig_type=std_logic lab=vss}
T {fast path, oscillator cascode} 1100 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -860 0 0 {name=P5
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l77 sig_type=std_logic lab=fast_ref}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l78 sig_type=std_logic lab=fast_ref}
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {fast path, reference diode} 1520 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1060 0 0 {name=P6
L=1
W=23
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
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l81 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 180 -1060 0 0 {name=l82 sig_type=std_logic lab=fast_ref}
C {devices/lab_pin.sym} 220 -1090 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -1060 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {1.15x the reference: trips near 1.5 times the reference mean square at tt, well clear of the detectors' quiescent mismatch, so m1 never clips} 260 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1060 0 0 {name=CFA
L=10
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
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l86 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l88 sig_type=std_logic lab=vss}
T {0.34 pF, averages the 2f detector ripple over about two cycles} 680 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1060 0 0 {name=IFN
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
C {devices/lab_pin.sym} 1060 -1090 0 1 {name=l89 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 1020 -1060 0 0 {name=l90 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -1060 0 1 {name=l92 sig_type=std_logic lab=vss}
T {fast path inverter} 1100 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1060 0 0 {name=IFP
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
C {devices/lab_pin.sym} 1480 -1030 0 1 {name=l93 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 1440 -1060 0 0 {name=l94 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1480 -1090 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1060 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {fast path inverter} 1520 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1260 0 0 {name=MFE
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
C {devices/lab_pin.sym} 220 -1290 0 1 {name=l97 sig_type=std_logic lab=vqn}
C {devices/lab_pin.sym} 180 -1260 0 0 {name=l98 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1260 0 1 {name=l100 sig_type=std_logic lab=vss}
T {pulls vqn low, so the Q current stops within a cycle and the integrator is left alone} 260 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1260 0 0 {name=MFR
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
C {devices/lab_pin.sym} 640 -1230 0 1 {name=l101 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 600 -1260 0 0 {name=l102 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 640 -1290 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -1260 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {holds the fast path off in reset, when the detectors are still charging} 680 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1260 0 0 {name=MFQ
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
C {devices/lab_pin.sym} 1060 -1290 0 1 {name=l105 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1020 -1260 0 0 {name=l106 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 1060 -1230 0 1 {name=l107 sig_type=std_logic lab=unwind}
C {devices/lab_pin.sym} 1060 -1260 0 1 {name=l108 sig_type=std_logic lab=vss}
T {switches the unwinding sink onto the integrator while the fast path is on} 1100 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1260 0 0 {name=MFU
L=4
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
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1290 0 1 {name=l109 sig_type=std_logic lab=unwind}
C {devices/lab_pin.sym} 1440 -1260 0 0 {name=l110 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1480 -1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -1260 0 1 {name=l112 sig_type=std_logic lab=vss}
T {unwinding sink, about 1 uA from vtap, so the bang-bang start hands over to the integrator within about 10 us} 1520 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1460 0 0 {name=C5
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1430 0 1 {name=l113 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 180 -1460 0 0 {name=l114 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 220 -1490 0 1 {name=l115 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 220 -1460 0 1 {name=l116 sig_type=std_logic lab=z}
T {Q integrator} 260 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1460 0 0 {name=C6
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1430 0 1 {name=l117 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 600 -1460 0 0 {name=l118 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 640 -1490 0 1 {name=l119 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 640 -1460 0 1 {name=l120 sig_type=std_logic lab=z}
T {Q integrator} 680 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1460 0 0 {name=C7
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -1430 0 1 {name=l121 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1020 -1460 0 0 {name=l122 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1060 -1490 0 1 {name=l123 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1060 -1460 0 1 {name=l124 sig_type=std_logic lab=z}
T {Q integrator} 1100 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1460 0 0 {name=C8
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1430 0 1 {name=l125 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1440 -1460 0 0 {name=l126 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1480 -1490 0 1 {name=l127 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1480 -1460 0 1 {name=l128 sig_type=std_logic lab=z}
T {Q integrator} 1520 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1660 0 0 {name=C9
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1630 0 1 {name=l129 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 180 -1660 0 0 {name=l130 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 220 -1690 0 1 {name=l131 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 220 -1660 0 1 {name=l132 sig_type=std_logic lab=z}
T {Q integrator} 260 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1660 0 0 {name=C10
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1630 0 1 {name=l133 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 600 -1660 0 0 {name=l134 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 640 -1690 0 1 {name=l135 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 640 -1660 0 1 {name=l136 sig_type=std_logic lab=z}
T {Q integrator} 680 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1660 0 0 {name=C11
L=20
W=60
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -1630 0 1 {name=l137 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1020 -1660 0 0 {name=l138 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1060 -1690 0 1 {name=l139 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1060 -1660 0 1 {name=l140 sig_type=std_logic lab=z}
T {Q integrator, with C1 to C11 about 100 pF in all, so the zero stays near 50 kHz} 1100 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1660 0 0 {name=QI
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
C {devices/lab_pin.sym} 1480 -1690 0 1 {name=l141 sig_type=std_logic lab=qreset}
C {devices/lab_pin.sym} 1440 -1660 0 0 {name=l142 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1480 -1630 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -1660 0 1 {name=l144 sig_type=std_logic lab=vss}
T {reset inverter} 1520 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1860 0 0 {name=QIP
L=0.15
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
spiceprefix=X}
C {devices/lab_pin.sym} 220 -1830 0 1 {name=l145 sig_type=std_logic lab=qreset}
C {devices/lab_pin.sym} 180 -1860 0 0 {name=l146 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 220 -1890 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -1860 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {reset inverter} 260 -1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1860 0 0 {name=QRS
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1890 0 1 {name=l149 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 600 -1860 0 0 {name=l150 sig_type=std_logic lab=qreset}
C {devices/lab_pin.sym} 640 -1830 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1860 0 1 {name=l152 sig_type=std_logic lab=vss}
T {holds the integrator's bottom plate on vss in reset, so the clamp's preset of qint is stored across C} 680 -1880 0 0 0.25 0.25 {}
