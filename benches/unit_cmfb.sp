tune_unit common-mode loop, phase margin by Blackman's impedance formula
.param vdd=1.8
* the corner reaches the deck only through its supply, so vcm is picked from vdd
.param vcm={vdd < 1.7 ? 1.05 : vdd > 1.9 ? 0.95 : 1.0}
.param vtn=1.2

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* unit, its load and its own references
* every copy gets its own reference nets, because 1 A of injected current would
* otherwise couple from one copy into the other through the shared bias nodes
.subckt unit_fixture out_p out_n vdd vss
vcm_source vcm_source 0 {vcm}
rcm vcm_source vcm 1k
vtn_source vtn_source 0 {vtn}
rtn vtn_source vtn 1k
rin vcm in_cm 1k
iq vdd vqn 1.5u
xmq vqn vqn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
ib_unit vdd ib_unit 10u
xunit in_cm in_cm in_cm in_cm out_p out_n vtn vqn vcm ib_unit vdd vss tune_unit
ib_load vdd ib_load 10u
xload out_p out_n in_cm in_cm load_p load_n vtn vqn vcm ib_load vdd vss tune_unit

* the q pair latches both units once their inputs are tied, so 10 k across each
* output pair holds the differential mode at balance and carries no common-mode current
rdiff out_p out_n 10k
rdiff_load load_p load_n 10k
.ends

* loop closed
xclosed out_p out_n vdd vss unit_fixture
iinj_p 0 out_p dc 0 ac 1
iinj_n 0 out_n dc 0 ac 1

* cmy held for ac
* the 1 F capacitor is open at dc, so both copies share one operating point
xheld held_p held_n vdd vss unit_fixture
chold xheld.xunit.cmy vdd 1
iinj_held_p 0 held_p dc 0 ac 1
iinj_held_n 0 held_n dc 0 ac 1

.control
set num_threads=1
save out_p out_n held_p held_n
ac dec 50 1 1g

* return ratio from the two common-mode impedances
let z_closed = (v(out_p) + v(out_n)) / 2
let z_held = (v(held_p) + v(held_n)) / 2
let loop = z_held / z_closed - 1
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi

* positive feedback at dc starts near -180 deg, so the margin comes out negative
let loop_real0 = real(loop[0])
let loop_phase0 = loop_phase[0]
if loop_real0 < 0
  if loop_phase0 > 0
    let loop_phase = loop_phase - 360
  end
  echo "cmfb loop has positive feedback at dc"
end

let cm_dc_gain_db = db(loop_mag[0])
let loop_mag0 = loop_mag[0]
let loop_mag_min = minimum(loop_mag)
let pm_deg = 0
let cm_ugf_mhz = 0

* crossover only where the loop gain starts above unity and falls below it
* meas runs only then, because a failed meas would leave a stale value
if loop_mag0 > 1
  if loop_mag_min < 1
    meas ac crossover_hz when loop_mag=1 fall=1
    meas ac crossover_phase_deg find loop_phase at=$&crossover_hz
    let pm_deg = 180 + crossover_phase_deg
    let cm_ugf_mhz = crossover_hz / 1e6
  else
    echo "cmfb loop gain stays above unity up to the sweep end"
  end
else
  echo "cmfb loop gain is below unity at every frequency"
end

echo "cm_dc_gain_db = $&cm_dc_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
