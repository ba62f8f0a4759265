* tune_slave: Butterworth lowpass biquad from two units, f0 = f_u, Q = G_A/G_B

.subckt tune_slave in_p in_n out_p out_n vtn vqn vcm vtap ib_s1 ib_s2 vdd vss

* U3 takes -s2 on A and the input on B
xu3 out_n out_p in_p in_n s1_p s1_n vtn vqn vcm ib_s1 vdd vss tune_unit

* U4 takes s1 on A and -s2 on its own B
xu4 s1_p s1_n out_n out_p out_p out_n vtn vqn vcm ib_s2 vdd vss tune_unit

* dummies for the master's m1 loads: the amplitude detector as drawn, and 50 fF of MIM
* for the phase detector's and comparator's gates, which take 19 and 31 fF per side at
* the locked 332 mVpp (tt) and draw no power worth counting
xddum s1_p s1_n vtap vdd vdd vdd vdd vss tune_det
xcd_s1p s1_p vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcd_s1n s1_n vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* the same dummy detector on s2 as on m2, so that s2 carries m2's gate load and its 1.5 uS
* of input loss; without it the master's Q pairs make up a loss that the slave lacks
xddum2 out_p out_n vtap vdd vdd vdd vdd vss tune_det

* dummies for the master's reset switches, held open, so that s1 and s2 carry the
* junctions and overlap that m1 and m2 carry
xshd1 s1_p s1_n vdd vdd vss tune_short
xshd2 out_p out_n vdd vdd vss tune_short
.ends tune_slave
