brotune slave channel at the master's locked controls
* ngspice keeps the first seed option, so this one, ahead of the header's, gives the channel
* mismatch draws of its own rather than those of the master in the lock run
.option seed=$SEED
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $LEVELS/tune_slave.spice

* supply and host bias
vsup vdd 0 {vdd}
iib vdd ibias 10u
iib_unit vdd ibias_unit 10u

* the channel's own bias as on chip, with this copy's vcm, vc_mid and vtap unused
xbias ibias bias_vcm bias_mid bias_tap ib_load ib_spare ib_s1 ib_s2 ib_pd ib_vi ib_comp ib_clamp vdd 0 tune_bias

* locked controls through their drivers' output resistance at lock (tt) and the bus load
vhtn htn 0 $VTN
rhtn htn vtn 22k
chtn vtn 0 150f
vhqn hqn 0 $VQN
rhqn hqn vqn 60k
chqn vqn 0 150f
vhcm hcm 0 $VCM
rhcm hcm vcm 12k
chcm vcm 0 150f
vhtap htap 0 $VTAP
rhtap htap vtap 10k

* input at vcm, 1 V differential for ac
vinp in_p 0 dc $VCM ac 0.5
vinn in_n 0 dc $VCM ac -0.5
xslave in_p in_n out_p out_n vtn vqn vcm vtap ib_s1 ib_s2 vdd 0 tune_slave

* output load: one unit's A input and 50 fF
xload out_p out_n vcm vcm load_p load_n vtn vqn vcm ib_load vdd 0 tune_unit
cload_p out_p 0 50f
cload_n out_n 0 50f
rload load_p load_n 100k
cl_lp load_p 0 2p
cl_ln load_n 0 2p

* one unit loaded by another's A input, differential loop closed for dc only
xbias_unit ibias_unit unit_vcm unit_mid unit_tap ib_unit ib_unit_load unit_s1 unit_s2 unit_pd unit_vi
+ unit_comp unit_clamp vdd 0 tune_bias
vua ua_p 0 dc $VCM ac 1
lua u_p ua_n 1e9
cua ua_n vcm 1
xunit ua_p ua_n vcm vcm u_p u_n vtn vqn vcm ib_unit vdd 0 tune_unit
xunit_load u_p u_n vcm vcm ul_p ul_n vtn vqn vcm ib_unit_load vdd 0 tune_unit
rul ul_p ul_n 100k

.control
set num_threads=1
save in_p in_n out_p out_n u_p u_n
ac dec 100 1e5 1e8

let h = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
let hmag = mag(h)
let hph = cph(h)
set wr_singlescale
set wr_vecnames
wrdata slave_ac.dat hmag hph

* unit's f_u, then again with vtn one step up
let unit_db = db(v(u_p) - v(u_n))
meas ac unit_fu_hz when unit_db=0
print unit_fu_hz
alter vhtn dc = $VTN_UP
ac dec 100 1e5 1e8
let unit_db = db(v(u_p) - v(u_n))
meas ac unit_fu_up_hz when unit_db=0
print unit_fu_up_hz
.endc
.end
