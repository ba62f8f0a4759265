v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vc}
C {devices/iopin.sym} -200 -40 0 0 {name=p2 lab=rc1}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=narrow}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=rst_n}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=IN
L=16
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
C {devices/lab_pin.sym} 220 -90 0 1 {name=l1 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l2 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {gear inverter, weak pull-down into XCNB: XS2 opens about 1 us after lock rises at tt, a cycle or more after the phase detector's last slice at every corner} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -60 0 0 {name=IP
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
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l6 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {gear inverter} 680 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 0 {name=RN1
L=4.2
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
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l9 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fixed half of R, about 32 kOhm at tt: the zero resistor sits under C1 with its source on vss, so its overdrive is vdd less Vt and it rises where mobility and vdd fall, as the PD and VCO gains do} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=RN2
L=4.2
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
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l13 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l15 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {switched half of R, gated from vdd like XRN1 so that its channel charge stays put when the gear changes} 1520 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=C10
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l17 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l18 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l19 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l20 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF: the n-well in accumulation under a gate at vc, well on rc1 near 0 V} 260 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -260 0 0 {name=C11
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
C {devices/lab_pin.sym} 640 -230 0 1 {name=l21 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l22 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l23 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l24 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 680 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -260 0 0 {name=C12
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
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l25 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l26 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l27 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l28 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 1100 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -260 0 0 {name=C13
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
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l29 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l30 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1480 -290 0 1 {name=l31 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l32 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 1520 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=C14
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l33 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l34 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l35 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l36 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 260 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -460 0 0 {name=C15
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
C {devices/lab_pin.sym} 640 -430 0 1 {name=l37 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 600 -460 0 0 {name=l38 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 640 -490 0 1 {name=l39 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 640 -460 0 1 {name=l40 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 680 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -460 0 0 {name=C16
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
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l41 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l42 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l43 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l44 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 1100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -460 0 0 {name=C17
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
C {devices/lab_pin.sym} 1480 -430 0 1 {name=l45 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l46 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1480 -490 0 1 {name=l47 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l48 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 1520 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -660 0 0 {name=C18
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
C {devices/lab_pin.sym} 220 -630 0 1 {name=l49 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l50 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 220 -690 0 1 {name=l51 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l52 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 260 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -660 0 0 {name=C19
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
C {devices/lab_pin.sym} 640 -630 0 1 {name=l53 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l54 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 640 -690 0 1 {name=l55 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 640 -660 0 1 {name=l56 sig_type=std_logic lab=rc1}
T {C1, about 9.5 pF} 680 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -660 0 0 {name=RI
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
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l57 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l58 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1060 -630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l60 sig_type=std_logic lab=vss}
T {reset inverter} 1100 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -660 0 0 {name=RIP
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
C {devices/lab_pin.sym} 1480 -630 0 1 {name=l61 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1440 -660 0 0 {name=l62 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1480 -690 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -660 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {reset inverter} 1520 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -860 0 0 {name=RS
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
C {devices/lab_pin.sym} 220 -890 0 1 {name=l65 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l66 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -860 0 1 {name=l68 sig_type=std_logic lab=vss}
T {holds C1's bottom plate on vss in reset, about 0.5 kOhm, so the clamp's preset of vc is across C1 when the reset ends} 260 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -860 0 0 {name=C2
L=20
W=13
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
C {devices/lab_pin.sym} 640 -890 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l70 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 640 -830 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -860 0 1 {name=l72 sig_type=std_logic lab=vss}
T {C2, 2 pF of gate in inversion, pole near 5 MHz in the wide gear} 680 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -860 0 0 {name=S2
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
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l73 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 1020 -860 0 0 {name=l74 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1060 -830 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -860 0 1 {name=l76 sig_type=std_logic lab=vss}
T {cuts XRN2 at its source in the narrow gear; it injects under 1 fC where gating XRN2 itself put about 12 fC on rc1 and moved vc by 8 mV; about 1 kOhm on} 1100 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -860 0 0 {name=CNB
L=10
W=40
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
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l78 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l80 sig_type=std_logic lab=vss}
T {MOS capacitor of the delay} 1520 -880 0 0 0.25 0.25 {}
