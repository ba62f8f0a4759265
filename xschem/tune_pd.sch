v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=m_p}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=m_n}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=clkb}
C {devices/ipin.sym} -200 -160 0 0 {name=p5 lab=narrow}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=vc}
C {devices/iopin.sym} -200 -240 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -200 -280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p9 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p10 lab=rst_n}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MB0
L=1
W=32
nf=8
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
T {eight 1.25 uA units, weak inversion for a low tail vdsat} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -60 0 0 {name=MB1
L=1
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
C {devices/lab_pin.sym} 640 -90 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {one unit into the pfet bias} 680 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=MB2
L=4
W=5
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pfet unit, L=4 for output resistance} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -60 0 0 {name=MB3
L=4
W=5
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
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {one unit for the cascode bias} 1520 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MC0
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
C {devices/lab_pin.sym} 220 -290 0 1 {name=l17 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode bias, mirror bottoms sit near 0.22 V} 260 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -260 0 0 {name=MR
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l21 sig_type=std_logic lab=g_deg}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {two units, 2.5 uA replica current} 680 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -260 0 0 {name=MD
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -290 0 1 {name=l25 sig_type=std_logic lab=g_deg}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l26 sig_type=std_logic lab=g_deg}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l27 sig_type=std_logic lab=s_cm}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {replica in strong inversion, sets the degeneration overdrive near 0.15 V} 1100 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -260 0 0 {name=MRP
L=1.25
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
C {devices/lab_pin.sym} 1480 -290 0 1 {name=l29 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l30 sig_type=std_logic lab=g_deg}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l31 sig_type=std_logic lab=s_cm}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {triode half of the degeneration, keeps the pair linear to 165 mV} 1520 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -460 0 0 {name=MRN
L=1.25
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
C {devices/lab_pin.sym} 220 -490 0 1 {name=l33 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l34 sig_type=std_logic lab=g_deg}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l35 sig_type=std_logic lab=s_cm}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {triode half, matches XMRP} 260 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -460 0 0 {name=MTP
L=1
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -490 0 1 {name=l37 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 600 -460 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -460 0 1 {name=l40 sig_type=std_logic lab=vss}
T {six units, 7.5 uA, saturated down to vcm 0.85 V} 680 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -460 0 0 {name=MTN
L=1
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -490 0 1 {name=l41 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {six units, 7.5 uA} 1100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -460 0 0 {name=MIP
L=0.3
W=16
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
C {devices/lab_pin.sym} 1480 -490 0 1 {name=l45 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l46 sig_type=std_logic lab=m_p}
C {devices/lab_pin.sym} 1480 -430 0 1 {name=l47 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l48 sig_type=std_logic lab=vss}
T {weak inversion for a low vgs, about 20 fF on m_p} 1520 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -660 0 0 {name=MIN
L=0.3
W=16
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
C {devices/lab_pin.sym} 220 -690 0 1 {name=l49 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l50 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l51 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 220 -660 0 1 {name=l52 sig_type=std_logic lab=vss}
T {matches XMIP} 260 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -660 0 0 {name=MFP
L=4
W=50
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l53 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l54 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 640 -690 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -660 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {ten units, 12.5 uA, leaves about 5 uA in each line} 680 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -660 0 0 {name=MFN
L=4
W=50
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -630 0 1 {name=l57 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1060 -690 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {ten units, mismatch is chopped by the quad} 1100 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -660 0 0 {name=MQ1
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
C {devices/lab_pin.sym} 1480 -630 0 1 {name=l61 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 1440 -660 0 0 {name=l62 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1480 -690 0 1 {name=l63 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 1480 -660 0 1 {name=l64 sig_type=std_logic lab=d_p}
T {quad switch, short for a low vsg and a small clock load} 1520 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -860 0 0 {name=MQ2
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
C {devices/lab_pin.sym} 220 -830 0 1 {name=l65 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l66 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -890 0 1 {name=l67 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 220 -860 0 1 {name=l68 sig_type=std_logic lab=d_p}
T {quad switch} 260 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -860 0 0 {name=MQ3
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
C {devices/lab_pin.sym} 640 -830 0 1 {name=l69 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l70 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 640 -890 0 1 {name=l71 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 640 -860 0 1 {name=l72 sig_type=std_logic lab=d_n}
T {quad switch} 680 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -860 0 0 {name=MQ4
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
C {devices/lab_pin.sym} 1060 -830 0 1 {name=l73 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 1020 -860 0 0 {name=l74 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1060 -890 0 1 {name=l75 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1060 -860 0 1 {name=l76 sig_type=std_logic lab=d_n}
T {quad switch} 1100 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -860 0 0 {name=MKA0
L=1
W=32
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
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l77 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l78 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l79 sig_type=std_logic lab=xa0}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l80 sig_type=std_logic lab=vss}
T {cascodes, low vdsat} 1520 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1060 0 0 {name=MLA0
L=4
W=24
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
C {devices/lab_pin.sym} 220 -1090 0 1 {name=l81 sig_type=std_logic lab=xa0}
C {devices/lab_pin.sym} 180 -1060 0 0 {name=l82 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1060 0 1 {name=l84 sig_type=std_logic lab=vss}
T {two mirror units of 12/4, 96 um2 in all: the output copies half the line in the wide gear, and the line node stays near 5 pF so its pole sits near 4 MHz} 260 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1060 0 0 {name=MKA1
L=1
W=96
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l85 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l86 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l87 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l88 sig_type=std_logic lab=vss}
T {six cascodes, on in the narrow gear} 680 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1060 0 0 {name=MLA1
L=4
W=72
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -1090 0 1 {name=l89 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 1020 -1060 0 0 {name=l90 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -1060 0 1 {name=l92 sig_type=std_logic lab=vss}
T {six mirror units, on in the narrow gear: the output copies an eighth} 1100 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1060 0 0 {name=MKB0
L=1
W=32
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
C {devices/lab_pin.sym} 1480 -1090 0 1 {name=l93 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 1440 -1060 0 0 {name=l94 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1480 -1030 0 1 {name=l95 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} 1480 -1060 0 1 {name=l96 sig_type=std_logic lab=vss}
T {cascodes, low vdsat} 1520 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1260 0 0 {name=MLB0
L=4
W=24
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
C {devices/lab_pin.sym} 220 -1290 0 1 {name=l97 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} 180 -1260 0 0 {name=l98 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1260 0 1 {name=l100 sig_type=std_logic lab=vss}
T {two mirror units} 260 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1260 0 0 {name=MKB1
L=1
W=96
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 -1290 0 1 {name=l101 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 600 -1260 0 0 {name=l102 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 640 -1230 0 1 {name=l103 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 640 -1260 0 1 {name=l104 sig_type=std_logic lab=vss}
T {six cascodes, narrow gear} 680 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1260 0 0 {name=MLB1
L=4
W=72
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -1290 0 1 {name=l105 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 1020 -1260 0 0 {name=l106 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 1060 -1230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -1260 0 1 {name=l108 sig_type=std_logic lab=vss}
T {six mirror units, narrow gear} 1100 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1260 0 0 {name=MKM
L=1
W=16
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
C {devices/lab_pin.sym} 1480 -1290 0 1 {name=l109 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1440 -1260 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1480 -1230 0 1 {name=l111 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1480 -1260 0 1 {name=l112 sig_type=std_logic lab=vss}
T {cascode, holds the unit at the diode's vds} 1520 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1460 0 0 {name=MMB
L=4
W=9.6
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
C {devices/lab_pin.sym} 220 -1490 0 1 {name=l113 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 180 -1460 0 0 {name=l114 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 220 -1430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1460 0 1 {name=l116 sig_type=std_logic lab=vss}
T {output mirror unit, copies 0.4 of line_b} 260 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1460 0 0 {name=MPD
L=2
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
C {devices/lab_pin.sym} 640 -1430 0 1 {name=l117 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 -1460 0 0 {name=l118 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 640 -1490 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -1460 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {W/L 10 keeps vdsat near 0.1 V, L=2 keeps its gate near 1 pF so the pole stays above 5 MHz} 680 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1460 0 0 {name=MPO
L=2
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
C {devices/lab_pin.sym} 1060 -1430 0 1 {name=l121 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1020 -1460 0 0 {name=l122 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1060 -1490 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1460 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {sources line_b into vc; average I(vc) = Kpd cos(phi), phi = lead of m_p-m_n over clk} 1100 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1460 0 0 {name=MKO
L=1
W=16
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
C {devices/lab_pin.sym} 1480 -1490 0 1 {name=l125 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1440 -1460 0 0 {name=l126 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1480 -1430 0 1 {name=l127 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1480 -1460 0 1 {name=l128 sig_type=std_logic lab=vss}
T {cascode, saturated down to vc 0.4 V} 1520 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1660 0 0 {name=MOA
L=4
W=9.6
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
C {devices/lab_pin.sym} 220 -1690 0 1 {name=l129 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 180 -1660 0 0 {name=l130 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 220 -1630 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1660 0 1 {name=l132 sig_type=std_logic lab=vss}
T {output mirror unit, 9.6/4 against two 12/4 diodes: the wide gear delivers 0.4 of the line, about 1.8 uA/rad at ss and 100 C, so the wide crossover stays near 500 kHz with 50 degrees; its mismatch is not chopped, about 0.1 uA sigma} 260 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1660 0 0 {name=MI1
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
C {devices/lab_pin.sym} 640 -1690 0 1 {name=l133 sig_type=std_logic lab=narrow_b}
C {devices/lab_pin.sym} 600 -1660 0 0 {name=l134 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 640 -1630 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1660 0 1 {name=l136 sig_type=std_logic lab=vss}
T {gear inverter, minimum size} 680 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1660 0 0 {name=MI2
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
C {devices/lab_pin.sym} 1060 -1630 0 1 {name=l137 sig_type=std_logic lab=narrow_b}
C {devices/lab_pin.sym} 1020 -1660 0 0 {name=l138 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 1060 -1690 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1660 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {gear inverter} 1100 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1660 0 0 {name=MG1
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
C {devices/lab_pin.sym} 1480 -1690 0 1 {name=l141 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1440 -1660 0 0 {name=l142 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 1480 -1630 0 1 {name=l143 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 1480 -1660 0 1 {name=l144 sig_type=std_logic lab=vss}
T {passes the cascode bias in the narrow gear} 1520 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1860 0 0 {name=MG2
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
C {devices/lab_pin.sym} 220 -1890 0 1 {name=l145 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 180 -1860 0 0 {name=l146 sig_type=std_logic lab=narrow_b}
C {devices/lab_pin.sym} 220 -1830 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1860 0 1 {name=l148 sig_type=std_logic lab=vss}
T {turns the extra cascodes off in the wide gear} 260 -1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -2060 0 0 {name=MINV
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
C {devices/lab_pin.sym} 220 -2090 0 1 {name=l300 sig_type=std_logic lab=pd_reset}
C {devices/lab_pin.sym} 180 -2060 0 0 {name=l301 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 220 -2030 0 1 {name=l302 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -2060 0 1 {name=l303 sig_type=std_logic lab=vss}
T {reset inverter} 260 -2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -2060 0 0 {name=MINVP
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
C {devices/lab_pin.sym} 640 -2090 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -2060 0 0 {name=l305 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 640 -2030 0 1 {name=l306 sig_type=std_logic lab=pd_reset}
C {devices/lab_pin.sym} 640 -2060 0 1 {name=l307 sig_type=std_logic lab=vdd}
T {reset inverter} 680 -2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -2060 0 0 {name=MOFF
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
C {devices/lab_pin.sym} 1060 -2090 0 1 {name=l308 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 -2060 0 0 {name=l309 sig_type=std_logic lab=pd_reset}
C {devices/lab_pin.sym} 1060 -2030 0 1 {name=l310 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -2060 0 1 {name=l311 sig_type=std_logic lab=vss}
T {shorts the bias diode in reset, so no current reaches vc while the clamp presets it} 1100 -2080 0 0 0.25 0.25 {}
