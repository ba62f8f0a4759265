brotune master from near lock with the wide gear held, for the transistors' locked vc
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/tune_core.spice
.param fref=$FREF
* seed current into U1's outputs: .noise of one unit gives 4 pA/rtHz differential at 5 MHz, over the 50 MHz of a 10 ns draw
.param seed_amp=28n

* lock tied low in place of the lock detector; the type-2 loop reaches the same vc in either gear
.subckt lock_detect clk_ref vco_clk rst_n lock vdd vss
rtie lock vss 1k
.ends lock_detect

* supply and host bias, on from the operating point
vsup vdd 0 {vdd}
iib vdd ibias 10u

* reference clock, 1 ns edges through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rclk clk_src clk_ref 50

* 230 mVpp differential square at the clock's frequency, through 1 kOhm each side
vsqp sqp_src 0 pulse({0.9+0.0575} {0.9-0.0575} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
vsqn sqn_src 0 pulse({0.9-0.0575} {0.9+0.0575} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rsqp sqp_src sq_p 1k
rsqn sqn_src sq_n 1k

* the operating point is taken in reset, with the outputs shorted and the detectors' coupling
* charged, and reset ends after 1 ns. The clamp's preset lies outside the pull-in range at ss
* with 1.98 V and 100 C, so vc and the Q integrator start from the .ic values instead: the block
* benches' 5 MHz point and the Q preset
vrst rst_src 0 pwl(0 0 1n {vdd})
rrst rst_src rst_n 1k

xcore clk_ref sq_p sq_n rst_n ibias vcm vtn vqn vtap lock ib_s1 ib_s2 vdd 0 tune_core

* bus loads as in brotune
cw_vtn vtn 0 150f
cw_vqn vqn 0 150f
cw_vcm vcm 0 150f

* start-up seed
iseed xcore.m1_p xcore.m1_n trrandom(1 10n 0 {seed_amp} 0)

.ic v(xcore.vc)=$VC_START v(xcore.qint)=$QINT_START
.tran 1n $TSTOP 0 4n

.control
set num_threads=1
save v(xcore.vc) v(vtn) v(vqn) v(xcore.m1_p) v(xcore.m1_n) v(xcore.qint)

* five-period blocks from the first settling time until three in a row agree
let block = 5/$FREF
let vc_blocks = vector(3)
let vqn_blocks = vector(3)
let vc_band = 0
let vqn_band = 0
let blocks = 0
let settled = 0
let hold_end = $SETTLE_START
stop when time > $&hold_end
run
let hold_end = hold_end + block
repeat $MAX_BLOCKS
  delete all
  stop when time > $&hold_end
  resume
  let last = length(time) - 1
  let span_end = time[last]
  let short_end = hold_end - 0.5*block
  if span_end < short_end
    break
  end
  let span_start = span_end - block
  meas tran vc_block avg v(xcore.vc) from=$&span_start to=$&span_end
  meas tran vqn_block avg v(vqn) from=$&span_start to=$&span_end
  let vc_blocks[0] = vc_blocks[1]
  let vc_blocks[1] = vc_blocks[2]
  let vc_blocks[2] = vc_block
  let vqn_blocks[0] = vqn_blocks[1]
  let vqn_blocks[1] = vqn_blocks[2]
  let vqn_blocks[2] = vqn_block
  let blocks = blocks + 1
  let vc_band = maximum(vc_blocks) - minimum(vc_blocks)
  let vqn_band = maximum(vqn_blocks) - minimum(vqn_blocks)
  if blocks >= 3 & vc_band < $VC_BAND & vqn_band < $VQN_BAND
    let settled = 1
    break
  end
  let hold_end = span_end + block
end

let tran_end_us = span_end*1e6
let vc_swing_mv = vc_band*1e3
let vqn_swing_mv = vqn_band*1e3
echo "tran_end_us = $&tran_end_us"
echo "vc_swing_mv = $&vc_swing_mv"
echo "vqn_swing_mv = $&vqn_swing_mv"
echo "settled = $&settled"
meas tran vc_avg avg v(xcore.vc) from=$&span_start to=$&span_end
meas tran vtn_avg avg v(vtn) from=$&span_start to=$&span_end
meas tran vqn_avg avg v(vqn) from=$&span_start to=$&span_end
let m1 = v(xcore.m1_p) - v(xcore.m1_n)
meas tran m1_pp pp m1 from=$&span_start to=$&span_end
let amp_mvpp = m1_pp*1e3
echo "vc_avg = $&vc_avg"
echo "vtn_avg = $&vtn_avg"
echo "vqn_avg = $&vqn_avg"
echo "amp_mvpp = $&amp_mvpp"
.endc
.end
