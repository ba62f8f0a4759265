brotune from reset until lock, then the slave channel's ac at the controls it reached
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $LEVELS/brotune.spice
.param fref=$FREF
* seed current into U1's outputs: .noise of one unit gives 4 pA/rtHz differential at 5 MHz, over the 50 MHz of a 10 ns draw
.param seed_amp=28n

* supply ramp and host bias
* the dc values serve the ac's operating point; the transient starts from the pwl
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iib vdd ibias dc 10u pwl(0 0 1u 10u)

* reference clock, 1 ns edges through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rclk clk_src clk_ref 50

* 230 mVpp differential square at the clock's frequency, through 1 kOhm each side
vsqp sqp_src 0 pulse({0.9+0.0575} {0.9-0.0575} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
vsqn sqn_src 0 pulse({0.9-0.0575} {0.9+0.0575} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rsqp sqp_src sq_p 1k
rsqn sqn_src sq_n 1k

* host reset, released at 3 us
vrst rst_src 0 dc 0 pwl(0 0 3u 0 3.001u {vdd})
rrst rst_src rst_n 1k

* slave input held at vcm through 10 kOhm, 1 V differential for the ac
vinp vcm inp_src dc 0 ac 0.5
vinn vcm inn_src dc 0 ac -0.5
rinp inp_src in_p 10k
rinn inn_src in_n 10k

xdut vdd 0 ibias clk_ref sq_p sq_n rst_n vcm vtn vqn in_p in_n out_p out_n lock brotune

* slave output load: one unit's A input and 50 fF
iload vdd ib_load dc 10u pwl(0 0 1u 10u)
xload out_p out_n vcm vcm load_p load_n vtn vqn vcm ib_load vdd 0 tune_unit
cload_p out_p 0 50f
cload_n out_n 0 50f
rload load_p load_n 100k
cl_lp load_p 0 2p
cl_ln load_n 0 2p
clock lock 0 10f

* holders of vc and qint, open until the ac
vhold_vc hold_vc 0 dc 0
rhold_vc hold_vc xdut.xcore.vc 1e15
vhold_qint hold_qint 0 dc 0
rhold_qint hold_qint xdut.xcore.qint 1e15

* start-up seed
iseed xdut.xcore.m1_p xdut.xcore.m1_n trrandom(1 10n 0 {seed_amp} 0)

.tran 1n $TSTOP 0 4n uic

.control
set num_threads=1

* XSPICE drops trtol to 1 for the whole circuit when any A device is present; here the only
* ones are the lock detector's bridges, which count edges, so the analog parts keep the default
set xtrtol=7
save v(vtn) v(vqn) v(vcm) v(xdut.vtap) v(lock) v(xdut.xcore.vc) v(xdut.xcore.qint)

* lock is unknown until reset has acted, so its trigger is armed only after 5 us
stop when time > 5u
run
delete all
stop when v(lock) > $LOCK_LEVEL
resume

let last = length(time) - 1
let lock_end = v(lock)[last]
if lock_end > $LOCK_LEVEL
  let lock_rise_us = time[last]*1e6

  * five-period blocks until three in a row agree, since the gear change rings for a few us
  let block = 5/$FREF
  let vtn_blocks = vector(3)
  let vqn_blocks = vector(3)
  let vtn_band = 0
  let vqn_band = 0
  let blocks = 0
  let settled = 0
  let hold_end = time[last] + block
  repeat $MAX_BLOCKS
    delete all
    stop when time > $&hold_end
    resume
    let last = length(time) - 1
    let span_end = time[last]
    * the stop can come one time step before hold_end, so only a run that ended early
    * (short of half a block) ends the search
    let short_end = hold_end - 0.5*block
    if span_end < short_end
      break
    end
    let span_start = span_end - block
    meas tran vtn_block avg v(vtn) from=$&span_start to=$&span_end
    meas tran vqn_block avg v(vqn) from=$&span_start to=$&span_end
    let vtn_blocks[0] = vtn_blocks[1]
    let vtn_blocks[1] = vtn_blocks[2]
    let vtn_blocks[2] = vtn_block
    let vqn_blocks[0] = vqn_blocks[1]
    let vqn_blocks[1] = vqn_blocks[2]
    let vqn_blocks[2] = vqn_block
    let blocks = blocks + 1
    let vtn_band = maximum(vtn_blocks) - minimum(vtn_blocks)
    let vqn_band = maximum(vqn_blocks) - minimum(vqn_blocks)
    if blocks >= 3 & vtn_band < $VTN_BAND & vqn_band < $VQN_BAND
      let settled = 1
      break
    end
    let hold_end = span_end + block
  end

  if settled = 1
    meas tran vtn_avg avg v(vtn) from=$&span_start to=$&span_end
    meas tran vqn_avg avg v(vqn) from=$&span_start to=$&span_end
    meas tran vcm_avg avg v(vcm) from=$&span_start to=$&span_end
    meas tran vtap_avg avg v(xdut.vtap) from=$&span_start to=$&span_end
    meas tran vc_avg avg v(xdut.xcore.vc) from=$&span_start to=$&span_end
    meas tran qint_avg avg v(xdut.xcore.qint) from=$&span_start to=$&span_end
    meas tran vtn_pp pp v(vtn) from=$&span_start to=$&span_end
    meas tran lock_min min v(lock) from=$&span_start to=$&span_end
    let vtn_ripple_mv = vtn_pp*1e3
    let tran_end_us = span_end*1e6
    print lock_rise_us tran_end_us lock_min
    print vtn_avg vqn_avg vcm_avg vtap_avg vtn_ripple_mv vc_avg qint_avg

    * the channel's ac comes from this run, so that master and slave keep the mismatch draws
    * they locked with; vc and qint are held at their averages and every other node finds
    * its own bias. The operating point keeps reset asserted: the shorts across m1 and m2 give
    * the master one dc state, where its Q pairs could otherwise latch either way and stall
    * the solver, and reset does not reach vtn or vqn once vc and qint are held
    delete all
    alter rhold_vc = 1m
    alter rhold_qint = 1m
    alter @vhold_vc[dc] = vc_avg
    alter @vhold_qint[dc] = qint_avg
    save in_p in_n out_p out_n vtn vqn
    set wr_singlescale
    set wr_vecnames
    let vc_up = vc_avg + $VC_STEP
    set vc_up_value = "$&vc_up"

    * held operating point: Newton, then ngspice's dynamic gmin stepping, then a ladder of
    * twenty source steps in place of the adaptive one, whose step can shrink without end; the
    * dynamic gmin stepping itself is not bounded, and two mismatch samples have stalled in it
    * until the bench's time limit
    option itl1=200 itl6=100 srcsteps=20
    op
    let vtn_op = v(vtn)
    let vqn_op = v(vqn)
    print vtn_op vqn_op
    ac dec 100 1e5 1e8
    let h = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
    let hmag = mag(h)
    let hph = cph(h)
    wrdata slave_ac.dat hmag hph

    * again with vc one step up, for the channel's cutoff against vtn
    alter @vhold_vc[dc] = $vc_up_value
    op
    let vtn_up = v(vtn)
    print vtn_up
    ac dec 100 1e5 1e8
    let h = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
    let hmag = mag(h)
    let hph = cph(h)
    wrdata slave_ac_up.dat hmag hph
  else
    let unsettled_blocks = blocks
    let vtn_swing_mv = vtn_band*1e3
    print lock_rise_us unsettled_blocks vtn_swing_mv
  end
end
.endc
.end
