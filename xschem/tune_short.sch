v {xschem version=3.0.0 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=x_p}
C {devices/iopin.sym} -200 -40 0 0 {name=p2 lab=x_n}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=rst_n}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=MIN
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
C {devices/lab_pin.sym} 220 -90 0 1 {name=l1 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l2 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reset inverter} 260 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -60 0 0 {name=MIP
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
C {devices/lab_pin.sym} 640 -90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l6 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {reset inverter} 680 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 0 {name=MSN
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
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l9 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l10 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {short across the outputs in reset, about 3 kOhm with the pfet at 1.6 V} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -60 0 0 {name=MSP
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
C {devices/lab_pin.sym} 1480 -90 0 1 {name=l13 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l15 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pfet half, on near vcm where the nfet is weak at 1.6 V} 1520 -80 0 0 0.25 0.25 {}
