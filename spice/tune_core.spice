* tune_core: master oscillator, frequency and amplitude loops, reset clamp, lock detector

.subckt tune_core clk_ref sq_p sq_n rst_n ibias vcm vtn vqn vtap lock ib_s1 ib_s2 vdd vss

* bias
xbias ibias vcm vc_mid vtap ib_u1 ib_u2 ib_s1 ib_s2 ib_pd ib_vi ib_comp ib_clamp vdd vss tune_bias

* master: U1 takes -m2 on A, U2 takes m1 on A, B inputs at vcm
xu1 m2_n m2_p vcm vcm m1_p m1_n vtn vqn vcm ib_u1 vdd vss tune_unit
xu2 m1_p m1_n vcm vcm m2_p m2_n vtn vqn vcm ib_u2 vdd vss tune_unit

* outputs shorted in reset, so a long reset starts like a short one
xsh1 m1_p m1_n rst_n vdd vss tune_short
xsh2 m2_p m2_n rst_n vdd vss tune_short

* frequency loop
* the comparator and detectors load m1 only; their twins on s1 are dummies in tune_slave
xclk clk_ref clk clkb vdd vss tune_clkbuf
* clkb drives the quad's first gate: with clk there the beat note's average current
* pushed the master away from the reference instead of pulling it in
xpd m1_p m1_n clkb clk lock vc ib_pd vdd vss rst_n tune_pd
xlpf vc rc1 lock vdd vss rst_n tune_lpf
xvi vc vc_mid vtn itq ib_vi vdd vss tune_vi

* amplitude loop
xdosc m1_p m1_n vtap iosc iosc2 rst_n vdd vss tune_det
xdref sq_p sq_n vtap iref iref2 rst_n vdd vss tune_det
xqamp iosc iref qint itq vcm vtap vqn vdd vss iosc2 iref2 rst_n tune_qamp

* reset and lock
* the Q integrator's preset is vtap, the steering pair's reference; the pair is 1:3 on a
* tail of the tuning current, so the preset Q current is a quarter of it
* both of the clamp's vc drivers preset vc: C1 hangs from vc over the zero resistor,
* whose node the filter holds on vss in reset, so the preset is stored across C1
xclamp rst_n vc vc qint vc_mid vtap ib_clamp vdd vss tune_clamp
xcomp m1_p m1_n vco_clk ib_comp vdd vss tune_comp
xlock clk vco_clk rst_n lock vdd vss lock_detect

* estimated wire loads; the units' own outputs come from their extraction
cw_vc vc vss 20f
cw_clk clk vss 20f
cw_clkb clkb vss 20f
cw_vco vco_clk vss 10f

* m1 carries the detector's, the comparator's and the phase detector's inputs, 105, 31 and
* 19 fF a side at tt (loads bench, extracted unit); m2 carries the same twins as s1, a
* detector as drawn and 50 fF of MIM, so that the two stay balanced at every corner: a MIM
* trim alone left m2 32 fF light at ff_cold and 28 fF heavy at ss, where the detector's gates
* move against the MIM
xddm2 m2_p m2_n vtap vdd vdd vdd vdd vss tune_det
xcm_m2p m2_p vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcm_m2n m2_n vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
.ends tune_core
