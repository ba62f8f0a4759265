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
nf=10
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
T {two mirror units of 12/4, 96 um2, in 2.4 um fingers like every output that copies it} 260 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1060 0 0 {name=MCA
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
C {devices/lab_pin.sym} 640 -1090 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -1060 0 0 {name=l86 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 640 -1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1060 0 1 {name=l88 sig_type=std_logic lab=vss}
T {MOS capacitor, keeps line_a near 5 pF so that its pole stays near 4 MHz and filters the chopped line current} 680 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1060 0 0 {name=MKB0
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
C {devices/lab_pin.sym} 1060 -1090 0 1 {name=l89 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 1020 -1060 0 0 {name=l90 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l91 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} 1060 -1060 0 1 {name=l92 sig_type=std_logic lab=vss}
T {cascodes, low vdsat} 1100 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1060 0 0 {name=MLB0
L=4
W=24
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1090 0 1 {name=l93 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} 1440 -1060 0 0 {name=l94 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 1480 -1030 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -1060 0 1 {name=l96 sig_type=std_logic lab=vss}
T {two mirror units} 1520 -1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1260 0 0 {name=MCB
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
C {devices/lab_pin.sym} 220 -1290 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -1260 0 0 {name=l98 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1260 0 1 {name=l100 sig_type=std_logic lab=vss}
T {matches XMCA} 260 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1260 0 0 {name=MKM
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
C {devices/lab_pin.sym} 640 -1290 0 1 {name=l101 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 -1260 0 0 {name=l102 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 640 -1230 0 1 {name=l103 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 640 -1260 0 1 {name=l104 sig_type=std_logic lab=vss}
T {cascode, holds the unit at the diode's vds} 680 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1260 0 0 {name=MMB
L=4
W=9.6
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
C {devices/lab_pin.sym} 1060 -1290 0 1 {name=l105 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1020 -1260 0 0 {name=l106 sig_type=std_logic lab=line_b}
C {devices/lab_pin.sym} 1060 -1230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -1260 0 1 {name=l108 sig_type=std_logic lab=vss}
T {copies 0.4 of line_b into the pfet mirror in both gears, in the 2.4 um fingers of the nfet output so that the two sides match} 1100 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1260 0 0 {name=MPD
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
C {devices/lab_pin.sym} 1480 -1230 0 1 {name=l109 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1440 -1260 0 0 {name=l110 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1480 -1290 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1260 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {W/L 10 keeps vdsat near 0.1 V, L=2 keeps its gate near 1 pF so the pole stays above 5 MHz} 1520 -1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1460 0 0 {name=MPO
L=2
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
C {devices/lab_pin.sym} 220 -1430 0 1 {name=l113 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 180 -1460 0 0 {name=l114 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -1490 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -1460 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {quarter of the pfet output, always into vc; I(vc) = Kpd cos(phi), phi = lead of m_p-m_n over clk} 260 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1460 0 0 {name=MKO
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
C {devices/lab_pin.sym} 640 -1490 0 1 {name=l117 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 600 -1460 0 0 {name=l118 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 640 -1430 0 1 {name=l119 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 640 -1460 0 1 {name=l120 sig_type=std_logic lab=vss}
T {cascode, saturated down to vc 0.4 V} 680 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1460 0 0 {name=MOA
L=4
W=2.4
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
C {devices/lab_pin.sym} 1060 -1490 0 1 {name=l121 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1020 -1460 0 0 {name=l122 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 1060 -1430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -1460 0 1 {name=l124 sig_type=std_logic lab=vss}
T {quarter of the nfet output, always into vc: 9.6/4 in all against two 12/4 diodes gives 0.4 of the line in the wide gear, 1.7 uA/rad at tt and 1.4 at ss and 100 C; the narrow gear keeps a quarter of it} 1100 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1460 0 0 {name=MI1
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
C {devices/lab_pin.sym} 1480 -1490 0 1 {name=l125 sig_type=std_logic lab=narrow_b}
C {devices/lab_pin.sym} 1440 -1460 0 0 {name=l126 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 1480 -1430 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -1460 0 1 {name=l128 sig_type=std_logic lab=vss}
T {gear inverter, minimum size} 1520 -1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1660 0 0 {name=MI2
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
C {devices/lab_pin.sym} 220 -1630 0 1 {name=l129 sig_type=std_logic lab=narrow_b}
C {devices/lab_pin.sym} 180 -1660 0 0 {name=l130 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 220 -1690 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -1660 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {gear inverter} 260 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1660 0 0 {name=MINV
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
C {devices/lab_pin.sym} 640 -1690 0 1 {name=l133 sig_type=std_logic lab=pd_reset}
C {devices/lab_pin.sym} 600 -1660 0 0 {name=l134 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 640 -1630 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1660 0 1 {name=l136 sig_type=std_logic lab=vss}
T {reset inverter} 680 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -1660 0 0 {name=MINVP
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
C {devices/lab_pin.sym} 1060 -1630 0 1 {name=l137 sig_type=std_logic lab=pd_reset}
C {devices/lab_pin.sym} 1020 -1660 0 0 {name=l138 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1060 -1690 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -1660 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {reset inverter} 1100 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1660 0 0 {name=MOFF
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
C {devices/lab_pin.sym} 1480 -1690 0 1 {name=l141 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1440 -1660 0 0 {name=l142 sig_type=std_logic lab=pd_reset}
C {devices/lab_pin.sym} 1480 -1630 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -1660 0 1 {name=l144 sig_type=std_logic lab=vss}
T {shorts the bias diode in reset, so no current reaches vc while the clamp presets it} 1520 -1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1860 0 0 {name=MWN2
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
C {devices/lab_pin.sym} 220 -1890 0 1 {name=l145 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 180 -1860 0 0 {name=l146 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 220 -1830 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -1860 0 1 {name=l148 sig_type=std_logic lab=vss}
T {weak pull-down, about 0.3 us at tt into the capacitor below} 260 -1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1860 0 0 {name=MWP2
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
C {devices/lab_pin.sym} 640 -1830 0 1 {name=l149 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 600 -1860 0 0 {name=l150 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 640 -1890 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -1860 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {returns at once when lock falls} 680 -1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1860 0 0 {name=MWC2
L=10
W=15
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
C {devices/lab_pin.sym} 1060 -1890 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -1860 0 0 {name=l154 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 1060 -1830 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -1860 0 1 {name=l156 sig_type=std_logic lab=vss}
T {MOS capacitor of the delay} 1100 -1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -1860 0 0 {name=MXN2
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
C {devices/lab_pin.sym} 1480 -1890 0 1 {name=l157 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1440 -1860 0 0 {name=l158 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 1480 -1830 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -1860 0 1 {name=l160 sig_type=std_logic lab=vss}
T {delay buffer} 1520 -1880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -2060 0 0 {name=MXP2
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
C {devices/lab_pin.sym} 220 -2030 0 1 {name=l161 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 180 -2060 0 0 {name=l162 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 220 -2090 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -2060 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {delay buffer} 260 -2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -2060 0 0 {name=MYN2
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
C {devices/lab_pin.sym} 640 -2090 0 1 {name=l165 sig_type=std_logic lab=gb2}
C {devices/lab_pin.sym} 600 -2060 0 0 {name=l166 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 640 -2030 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -2060 0 1 {name=l168 sig_type=std_logic lab=vss}
T {delay buffer} 680 -2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -2060 0 0 {name=MYP2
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
C {devices/lab_pin.sym} 1060 -2030 0 1 {name=l169 sig_type=std_logic lab=gb2}
C {devices/lab_pin.sym} 1020 -2060 0 0 {name=l170 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1060 -2090 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -2060 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {delay buffer} 1100 -2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -2060 0 0 {name=MWN3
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
C {devices/lab_pin.sym} 1480 -2090 0 1 {name=l173 sig_type=std_logic lab=gs3}
C {devices/lab_pin.sym} 1440 -2060 0 0 {name=l174 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1480 -2030 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -2060 0 1 {name=l176 sig_type=std_logic lab=vss}
T {weak pull-down, as XMWN2} 1520 -2080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -2260 0 0 {name=MWP3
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
C {devices/lab_pin.sym} 220 -2230 0 1 {name=l177 sig_type=std_logic lab=gs3}
C {devices/lab_pin.sym} 180 -2260 0 0 {name=l178 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 220 -2290 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -2260 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {returns at once when lock falls} 260 -2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -2260 0 0 {name=MWC3
L=10
W=15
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
C {devices/lab_pin.sym} 640 -2290 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -2260 0 0 {name=l182 sig_type=std_logic lab=gs3}
C {devices/lab_pin.sym} 640 -2230 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -2260 0 1 {name=l184 sig_type=std_logic lab=vss}
T {MOS capacitor of the delay} 680 -2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -2260 0 0 {name=MXN3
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
C {devices/lab_pin.sym} 1060 -2290 0 1 {name=l185 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1020 -2260 0 0 {name=l186 sig_type=std_logic lab=gs3}
C {devices/lab_pin.sym} 1060 -2230 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -2260 0 1 {name=l188 sig_type=std_logic lab=vss}
T {delay buffer} 1100 -2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -2260 0 0 {name=MXP3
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
C {devices/lab_pin.sym} 1480 -2230 0 1 {name=l189 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1440 -2260 0 0 {name=l190 sig_type=std_logic lab=gs3}
C {devices/lab_pin.sym} 1480 -2290 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -2260 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {delay buffer} 1520 -2280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -2460 0 0 {name=MYN3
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
C {devices/lab_pin.sym} 220 -2490 0 1 {name=l193 sig_type=std_logic lab=gb3}
C {devices/lab_pin.sym} 180 -2460 0 0 {name=l194 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 220 -2430 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -2460 0 1 {name=l196 sig_type=std_logic lab=vss}
T {delay buffer} 260 -2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -2460 0 0 {name=MYP3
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
C {devices/lab_pin.sym} 640 -2430 0 1 {name=l197 sig_type=std_logic lab=gb3}
C {devices/lab_pin.sym} 600 -2460 0 0 {name=l198 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 640 -2490 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -2460 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {delay buffer} 680 -2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -2460 0 0 {name=MPO1
L=2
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
C {devices/lab_pin.sym} 1060 -2430 0 1 {name=l201 sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 1020 -2460 0 0 {name=l202 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1060 -2490 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -2460 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {a quarter of the pfet output, steered; the three quarters switch one after another, about 0.3 us apart at tt, so that each moves the frequency of a different cycle} 1100 -2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -2460 0 0 {name=MSP1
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
C {devices/lab_pin.sym} 1480 -2430 0 1 {name=l205 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1440 -2460 0 0 {name=l206 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 1480 -2490 0 1 {name=l207 sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 1480 -2460 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {into vc in the wide gear} 1520 -2480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -2660 0 0 {name=MDP1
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
C {devices/lab_pin.sym} 220 -2630 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -2660 0 0 {name=l210 sig_type=std_logic lab=narrow_b}
C {devices/lab_pin.sym} 220 -2690 0 1 {name=l211 sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 220 -2660 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {to vss in the narrow gear} 260 -2680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -2660 0 0 {name=MOA1
L=4
W=2.4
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
C {devices/lab_pin.sym} 640 -2690 0 1 {name=l213 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 600 -2660 0 0 {name=l214 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 640 -2630 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -2660 0 1 {name=l216 sig_type=std_logic lab=vss}
T {a quarter of the nfet output, steered} 680 -2680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -2660 0 0 {name=MKO1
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
C {devices/lab_pin.sym} 1060 -2690 0 1 {name=l217 sig_type=std_logic lab=no1}
C {devices/lab_pin.sym} 1020 -2660 0 0 {name=l218 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1060 -2630 0 1 {name=l219 sig_type=std_logic lab=xo1}
C {devices/lab_pin.sym} 1060 -2660 0 1 {name=l220 sig_type=std_logic lab=vss}
T {cascode} 1100 -2680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -2660 0 0 {name=MSN1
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
C {devices/lab_pin.sym} 1480 -2690 0 1 {name=l221 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1440 -2660 0 0 {name=l222 sig_type=std_logic lab=narrow_b}
C {devices/lab_pin.sym} 1480 -2630 0 1 {name=l223 sig_type=std_logic lab=no1}
C {devices/lab_pin.sym} 1480 -2660 0 1 {name=l224 sig_type=std_logic lab=vss}
T {into vc in the wide gear; saturated, it holds its source near vdd less a threshold in either gear} 1520 -2680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -2860 0 0 {name=MDN1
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
C {devices/lab_pin.sym} 220 -2890 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -2860 0 0 {name=l226 sig_type=std_logic lab=narrow}
C {devices/lab_pin.sym} 220 -2830 0 1 {name=l227 sig_type=std_logic lab=no1}
C {devices/lab_pin.sym} 220 -2860 0 1 {name=l228 sig_type=std_logic lab=vss}
T {to vdd in the narrow gear} 260 -2880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -2860 0 0 {name=MPO2
L=2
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
C {devices/lab_pin.sym} 640 -2830 0 1 {name=l229 sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 600 -2860 0 0 {name=l230 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 640 -2890 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -2860 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {a quarter of the pfet output, steered} 680 -2880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -2860 0 0 {name=MSP2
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
C {devices/lab_pin.sym} 1060 -2830 0 1 {name=l233 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1020 -2860 0 0 {name=l234 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1060 -2890 0 1 {name=l235 sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 1060 -2860 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {steering switch} 1100 -2880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -2860 0 0 {name=MDP2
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
C {devices/lab_pin.sym} 1480 -2830 0 1 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 -2860 0 0 {name=l238 sig_type=std_logic lab=gb2}
C {devices/lab_pin.sym} 1480 -2890 0 1 {name=l239 sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 1480 -2860 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {steering switch} 1520 -2880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -3060 0 0 {name=MOA2
L=4
W=2.4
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
C {devices/lab_pin.sym} 220 -3090 0 1 {name=l241 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 180 -3060 0 0 {name=l242 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 220 -3030 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -3060 0 1 {name=l244 sig_type=std_logic lab=vss}
T {a quarter of the nfet output, steered} 260 -3080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -3060 0 0 {name=MKO2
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
C {devices/lab_pin.sym} 640 -3090 0 1 {name=l245 sig_type=std_logic lab=no2}
C {devices/lab_pin.sym} 600 -3060 0 0 {name=l246 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 640 -3030 0 1 {name=l247 sig_type=std_logic lab=xo2}
C {devices/lab_pin.sym} 640 -3060 0 1 {name=l248 sig_type=std_logic lab=vss}
T {cascode} 680 -3080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -3060 0 0 {name=MSN2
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
C {devices/lab_pin.sym} 1060 -3090 0 1 {name=l249 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1020 -3060 0 0 {name=l250 sig_type=std_logic lab=gb2}
C {devices/lab_pin.sym} 1060 -3030 0 1 {name=l251 sig_type=std_logic lab=no2}
C {devices/lab_pin.sym} 1060 -3060 0 1 {name=l252 sig_type=std_logic lab=vss}
T {steering switch} 1100 -3080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -3060 0 0 {name=MDN2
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
C {devices/lab_pin.sym} 1480 -3090 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -3060 0 0 {name=l254 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1480 -3030 0 1 {name=l255 sig_type=std_logic lab=no2}
C {devices/lab_pin.sym} 1480 -3060 0 1 {name=l256 sig_type=std_logic lab=vss}
T {steering switch} 1520 -3080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -3260 0 0 {name=MPO3
L=2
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
C {devices/lab_pin.sym} 220 -3230 0 1 {name=l257 sig_type=std_logic lab=po3}
C {devices/lab_pin.sym} 180 -3260 0 0 {name=l258 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -3290 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -3260 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {a quarter of the pfet output, steered} 260 -3280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -3260 0 0 {name=MSP3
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
C {devices/lab_pin.sym} 640 -3230 0 1 {name=l261 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 600 -3260 0 0 {name=l262 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 640 -3290 0 1 {name=l263 sig_type=std_logic lab=po3}
C {devices/lab_pin.sym} 640 -3260 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {steering switch} 680 -3280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -3260 0 0 {name=MDP3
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
C {devices/lab_pin.sym} 1060 -3230 0 1 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -3260 0 0 {name=l266 sig_type=std_logic lab=gb3}
C {devices/lab_pin.sym} 1060 -3290 0 1 {name=l267 sig_type=std_logic lab=po3}
C {devices/lab_pin.sym} 1060 -3260 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {steering switch} 1100 -3280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -3260 0 0 {name=MOA3
L=4
W=2.4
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
C {devices/lab_pin.sym} 1480 -3290 0 1 {name=l269 sig_type=std_logic lab=xo3}
C {devices/lab_pin.sym} 1440 -3260 0 0 {name=l270 sig_type=std_logic lab=line_a}
C {devices/lab_pin.sym} 1480 -3230 0 1 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -3260 0 1 {name=l272 sig_type=std_logic lab=vss}
T {a quarter of the nfet output, steered} 1520 -3280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -3460 0 0 {name=MKO3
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
C {devices/lab_pin.sym} 220 -3490 0 1 {name=l273 sig_type=std_logic lab=no3}
C {devices/lab_pin.sym} 180 -3460 0 0 {name=l274 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 220 -3430 0 1 {name=l275 sig_type=std_logic lab=xo3}
C {devices/lab_pin.sym} 220 -3460 0 1 {name=l276 sig_type=std_logic lab=vss}
T {cascode} 260 -3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -3460 0 0 {name=MSN3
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
C {devices/lab_pin.sym} 640 -3490 0 1 {name=l277 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 600 -3460 0 0 {name=l278 sig_type=std_logic lab=gb3}
C {devices/lab_pin.sym} 640 -3430 0 1 {name=l279 sig_type=std_logic lab=no3}
C {devices/lab_pin.sym} 640 -3460 0 1 {name=l280 sig_type=std_logic lab=vss}
T {steering switch} 680 -3480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -3460 0 0 {name=MDN3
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
C {devices/lab_pin.sym} 1060 -3490 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -3460 0 0 {name=l282 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1060 -3430 0 1 {name=l283 sig_type=std_logic lab=no3}
C {devices/lab_pin.sym} 1060 -3460 0 1 {name=l284 sig_type=std_logic lab=vss}
T {steering switch} 1100 -3480 0 0 0.25 0.25 {}
