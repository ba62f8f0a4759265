v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=rst_n}
C {devices/iopin.sym} -200 -40 0 0 {name=p2 lab=vc}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=rc1}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=qint}
C {devices/ipin.sym} -200 -160 0 0 {name=p5 lab=vc_mid}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=vq_pre}
C {devices/ipin.sym} -200 -240 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -200 -280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=I1N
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
C {devices/lab_pin.sym} 220 -90 0 1 {name=l1 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l2 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum inverter} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -60 0 0 {name=I1P
L=0.15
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
spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l6 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the nfet} 680 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 0 {name=I2N
L=0.15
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
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l9 sig_type=std_logic lab=rst_n_buf}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l10 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives 56 um of switch pfets} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -60 0 0 {name=I2P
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
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=rst_n_buf}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {twice the nfet} 1520 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=I3N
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
C {devices/lab_pin.sym} 220 -290 0 1 {name=l17 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l18 sig_type=std_logic lab=rst_n_buf}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum inverter} 260 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -260 0 0 {name=I3P
L=0.15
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
spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l21 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l22 sig_type=std_logic lab=rst_n_buf}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {twice the nfet} 680 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -260 0 0 {name=SW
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l26 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l27 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wide, so ibias stays near 1.1 V at ss cold} 1100 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -260 0 0 {name=D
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
C {devices/lab_pin.sym} 1480 -290 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {10 uA reference diode} 1520 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -460 0 0 {name=PD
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
C {devices/lab_pin.sym} 220 -490 0 1 {name=l33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l34 sig_type=std_logic lab=rst_n_buf}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {holds the tails off out of reset} 260 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -460 0 0 {name=A1
L=1
W=5.25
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
C {devices/lab_pin.sym} 640 -490 0 1 {name=l37 sig_type=std_logic lab=vc_mirror}
C {devices/lab_pin.sym} 600 -460 0 0 {name=l38 sig_type=std_logic lab=vc_mid}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l39 sig_type=std_logic lab=vc_tail}
C {devices/lab_pin.sym} 640 -460 0 1 {name=l40 sig_type=std_logic lab=vss}
T {weak inversion for gain, 5 % wider than A2 to centre the systematic offset of the mirror} 680 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -460 0 0 {name=A2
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
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l41 sig_type=std_logic lab=vc_drive}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l42 sig_type=std_logic lab=vc_drive}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l43 sig_type=std_logic lab=vc_tail}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {unity-gain feedback input} 1100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -460 0 0 {name=A3
L=1
W=40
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
C {devices/lab_pin.sym} 1480 -430 0 1 {name=l45 sig_type=std_logic lab=vc_mirror}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l46 sig_type=std_logic lab=vc_mirror}
C {devices/lab_pin.sym} 1480 -490 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {wide, so its low Vsg leaves A1 saturated at 1.1 V input} 1520 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -660 0 0 {name=A4
L=1
W=40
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
C {devices/lab_pin.sym} 220 -630 0 1 {name=l49 sig_type=std_logic lab=vc_drive}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l50 sig_type=std_logic lab=vc_mirror}
C {devices/lab_pin.sym} 220 -690 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as A3} 260 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -660 0 0 {name=A5
L=1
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
C {devices/lab_pin.sym} 640 -690 0 1 {name=l53 sig_type=std_logic lab=vc_tail}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -660 0 1 {name=l56 sig_type=std_logic lab=vss}
T {20 uA, slews 5 pF by 1 V in 0.25 us} 680 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -660 0 0 {name=A6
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
C {devices/lab_pin.sym} 1060 -630 0 1 {name=l57 sig_type=std_logic lab=vc_mirror}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l58 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {turns A3 and A4 fully off out of reset} 1100 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -660 0 0 {name=B1
L=1
W=21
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
C {devices/lab_pin.sym} 1480 -690 0 1 {name=l61 sig_type=std_logic lab=rc1_mirror}
C {devices/lab_pin.sym} 1440 -660 0 0 {name=l62 sig_type=std_logic lab=vc_mid}
C {devices/lab_pin.sym} 1480 -630 0 1 {name=l63 sig_type=std_logic lab=rc1_tail}
C {devices/lab_pin.sym} 1480 -660 0 1 {name=l64 sig_type=std_logic lab=vss}
T {A1 scaled by four} 1520 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -860 0 0 {name=B2
L=1
W=20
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
C {devices/lab_pin.sym} 220 -890 0 1 {name=l65 sig_type=std_logic lab=rc1_drive}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l66 sig_type=std_logic lab=rc1_drive}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l67 sig_type=std_logic lab=rc1_tail}
C {devices/lab_pin.sym} 220 -860 0 1 {name=l68 sig_type=std_logic lab=vss}
T {A2 scaled by four} 260 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -860 0 0 {name=B3
L=1
W=160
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
C {devices/lab_pin.sym} 640 -830 0 1 {name=l69 sig_type=std_logic lab=rc1_mirror}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l70 sig_type=std_logic lab=rc1_mirror}
C {devices/lab_pin.sym} 640 -890 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -860 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {A3 scaled by four} 680 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -860 0 0 {name=B4
L=1
W=160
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
C {devices/lab_pin.sym} 1060 -830 0 1 {name=l73 sig_type=std_logic lab=rc1_drive}
C {devices/lab_pin.sym} 1020 -860 0 0 {name=l74 sig_type=std_logic lab=rc1_mirror}
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -860 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {A3 scaled by four} 1100 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -860 0 0 {name=B5
L=1
W=40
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
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l77 sig_type=std_logic lab=rc1_tail}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l80 sig_type=std_logic lab=vss}
T {80 uA, slews 50 pF by 1 V in 0.6 us} 1520 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1060 0 0 {name=B6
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
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l81 sig_type=std_logic lab=rc1_mirror}
C {devices/lab_pin.sym} 180 -1060 0 0 {name=l82 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 220 -1090 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -1060 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {as A6} 260 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1060 0 0 {name=C1
L=1
W=168
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l85 sig_type=std_logic lab=q_mirror}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l86 sig_type=std_logic lab=vq_pre}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l87 sig_type=std_logic lab=q_tail}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l88 sig_type=std_logic lab=vss}
T {deep weak inversion, so the tail keeps headroom with vq_pre at vtap, 5 % wider than C2; four times the first size, for the 80 uA tail} 680 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1060 0 0 {name=C2
L=1
W=160
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -1090 0 1 {name=l89 sig_type=std_logic lab=q_drive}
C {devices/lab_pin.sym} 1020 -1060 0 0 {name=l90 sig_type=std_logic lab=q_drive}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l91 sig_type=std_logic lab=q_tail}
C {devices/lab_pin.sym} 1060 -1060 0 1 {name=l92 sig_type=std_logic lab=vss}
T {unity-gain feedback input} 1100 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1060 0 0 {name=C3
L=1
W=160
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
C {devices/lab_pin.sym} 1480 -1030 0 1 {name=l93 sig_type=std_logic lab=q_mirror}
C {devices/lab_pin.sym} 1440 -1060 0 0 {name=l94 sig_type=std_logic lab=q_mirror}
C {devices/lab_pin.sym} 1480 -1090 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1060 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {as B3} 1520 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1260 0 0 {name=C4
L=1
W=160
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
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l97 sig_type=std_logic lab=q_drive}
C {devices/lab_pin.sym} 180 -1260 0 0 {name=l98 sig_type=std_logic lab=q_mirror}
C {devices/lab_pin.sym} 220 -1290 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -1260 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as B3} 260 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1260 0 0 {name=C5
L=1
W=40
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
C {devices/lab_pin.sym} 640 -1290 0 1 {name=l101 sig_type=std_logic lab=q_tail}
C {devices/lab_pin.sym} 600 -1260 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 640 -1230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1260 0 1 {name=l104 sig_type=std_logic lab=vss}
T {80 uA, slews the 100 pF Q integrator by 0.7 V in 0.9 us} 680 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1260 0 0 {name=C6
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
C {devices/lab_pin.sym} 1060 -1230 0 1 {name=l105 sig_type=std_logic lab=q_mirror}
C {devices/lab_pin.sym} 1020 -1260 0 0 {name=l106 sig_type=std_logic lab=reset_late}
C {devices/lab_pin.sym} 1060 -1290 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1260 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {as A6} 1100 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1260 0 0 {name=TVN
L=0.15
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
C {devices/lab_pin.sym} 1480 -1290 0 1 {name=l109 sig_type=std_logic lab=vc_drive}
C {devices/lab_pin.sym} 1440 -1260 0 0 {name=l110 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1480 -1230 0 1 {name=l111 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1480 -1260 0 1 {name=l112 sig_type=std_logic lab=vss}
T {small, to keep the injection on 5 pF low} 1520 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1460 0 0 {name=TVP
L=0.15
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
C {devices/lab_pin.sym} 220 -1430 0 1 {name=l113 sig_type=std_logic lab=vc_drive}
C {devices/lab_pin.sym} 180 -1460 0 0 {name=l114 sig_type=std_logic lab=rst_n_buf}
C {devices/lab_pin.sym} 220 -1490 0 1 {name=l115 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 220 -1460 0 1 {name=l116 sig_type=std_logic lab=vc_drive}
T {body on the follower side lowers |Vt|, so it conducts at 0.9 V on a 1.6 V supply} 260 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1460 0 0 {name=TRN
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1490 0 1 {name=l117 sig_type=std_logic lab=rc1_drive}
C {devices/lab_pin.sym} 600 -1460 0 0 {name=l118 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 640 -1430 0 1 {name=l119 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 640 -1460 0 1 {name=l120 sig_type=std_logic lab=vss}
T {sized for 50 pF} 680 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1460 0 0 {name=TRP
L=0.15
W=40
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
C {devices/lab_pin.sym} 1060 -1430 0 1 {name=l121 sig_type=std_logic lab=rc1_drive}
C {devices/lab_pin.sym} 1020 -1460 0 0 {name=l122 sig_type=std_logic lab=rst_n_buf}
C {devices/lab_pin.sym} 1060 -1490 0 1 {name=l123 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 1060 -1460 0 1 {name=l124 sig_type=std_logic lab=rc1_drive}
T {about 5 kOhm at 0.9 V and ss cold, body as TVP} 1100 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1460 0 0 {name=TQN
L=0.15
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
C {devices/lab_pin.sym} 1480 -1490 0 1 {name=l125 sig_type=std_logic lab=q_drive}
C {devices/lab_pin.sym} 1440 -1460 0 0 {name=l126 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1480 -1430 0 1 {name=l127 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 1480 -1460 0 1 {name=l128 sig_type=std_logic lab=vss}
T {as TVN} 1520 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1660 0 0 {name=TQP
L=0.15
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
C {devices/lab_pin.sym} 220 -1630 0 1 {name=l129 sig_type=std_logic lab=q_drive}
C {devices/lab_pin.sym} 180 -1660 0 0 {name=l130 sig_type=std_logic lab=rst_n_buf}
C {devices/lab_pin.sym} 220 -1690 0 1 {name=l131 sig_type=std_logic lab=qint}
C {devices/lab_pin.sym} 220 -1660 0 1 {name=l132 sig_type=std_logic lab=q_drive}
T {as TVP} 260 -1680 0 0 0.25 0.25 {}
