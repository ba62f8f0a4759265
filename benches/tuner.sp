brotune tuner from power-up with discharged loop filters
.param vdd=1.8 fref=5e6
* supply ramp and host reset release; a long reset moves the whole run later
.param tramp=1u trst=3u
* seed current into U1's outputs: .noise of one unit gives 4 pA/rtHz differential at 5 MHz, over the 50 MHz of a 10 ns draw
.param seed_amp=28n
.include ../spice/brotune.spice

* supply ramp and host bias
vsup vdd 0 pwl(0 0 {tramp} {vdd})
iib vdd ibias pwl(0 0 {tramp} 10u)

* reference clock, 1 ns edges through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rclk clk_src clk_ref 50

* 230 mVpp differential square at the clock's frequency, through 1 kOhm each side
vsqp sqp_src 0 pulse({0.9+0.0575} {0.9-0.0575} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
vsqn sqn_src 0 pulse({0.9-0.0575} {0.9+0.0575} {0.5/fref} 1n 1n {0.5/fref-1n} {1/fref})
rsqp sqp_src sq_p 1k
rsqn sqn_src sq_n 1k

* host reset
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst_src rst_n 1k

* slave input held at vcm through 10 kOhm
rinp vcm in_p 10k
rinn vcm in_n 10k

xdut vdd 0 ibias clk_ref sq_p sq_n rst_n vcm vtn vqn in_p in_n out_p out_n lock brotune

* slave output load: one unit's A input and 50 fF
iload vdd ib_load pwl(0 0 {tramp} 10u)
xload out_p out_n vcm vcm load_p load_n vtn vqn vcm ib_load vdd 0 tune_unit
cload_p out_p 0 50f
cload_n out_n 0 50f
rload load_p load_n 100k
cl_lp load_p 0 2p
cl_ln load_n 0 2p
clock lock 0 10f

* start-up seed
iseed xdut.xcore.m1_p xdut.xcore.m1_n trrandom(1 10n 0 {seed_amp} 0)

* lock cannot rise before 33 us at 4.5 MHz, so those runs are longer
.param tstop={trst + (fref < 4.8e6 ? 97u : 82u)}
.tran 1n {tstop} 0 4n uic

.control
set num_threads=1

* XSPICE drops trtol to 1 for the whole circuit when any A device is present; here the only
* ones are the lock detector's bridges, which count edges, so the analog parts keep the default
set xtrtol=7
save v(xdut.xcore.m1_p) v(xdut.xcore.m1_n) v(lock) v(rst_n) v(vdd) i(vsup) v(vtn) v(vqn)
save v(xdut.xcore.vc) v(xdut.xcore.vc_mid) v(xdut.xcore.qint) v(out_p) v(out_n)

* lock is unknown until reset has acted, so its trigger is armed only after the release
stop when v(rst_n) > 0.9
run
let lock_level = 0.8*v(vdd)[length(time) - 1]
delete all
stop when v(lock) > $&lock_level
resume

* once lock rises, the run holds for the ripple span after it and then ends
let last = length(time) - 1
if v(lock)[last] > lock_level
  let hold_end = time[last] + 16u
  delete all
  stop when time > $&hold_end
  resume
end
let m1 = v(xdut.xcore.m1_p) - v(xdut.xcore.m1_n)

set wr_singlescale
set wr_vecnames
let vc = v(xdut.xcore.vc)
let qint = v(xdut.xcore.qint)
let vtn = v(vtn)
let vqn = v(vqn)
wrdata tuner.dat m1 lock vc vtn vqn qint
let tend = time[length(time) - 1]
let twin = tend - 10u
let tlast = tend - 5u
meas tran idd avg i(vsup) from=$&twin to=$&tend
let idd_ma = -idd*1e3
print idd_ma
meas tran trelease when v(rst_n)=0.8 rise=1
let tpreset = trelease - 10n
meas tran vc_at_release find v(xdut.xcore.vc) at=$&tpreset
meas tran vcmid_at_release find v(xdut.xcore.vc_mid) at=$&tpreset
let vc_preset_err_mv = (vc_at_release - vcmid_at_release)*1e3
print vc_preset_err_mv
let out_diff = v(out_p) - v(out_n)
meas tran out_off avg out_diff from=$&tlast to=$&tend
let slave_offset_mv = out_off*1e3
print slave_offset_mv
meas tran vc_end avg v(xdut.xcore.vc) from=$&tlast to=$&tend
meas tran vtn_end avg v(vtn) from=$&tlast to=$&tend
meas tran vqn_end avg v(vqn) from=$&tlast to=$&tend
.endc
.end
