tune_unit output common mode against vcm at balance, one unit on its own bias

* supply and host bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vcm vc_mid vtap ib_u1 ib_u2 ib_u3 ib_u4 ib_pd ib_vi ib_comp ib_clamp vdd 0 tune_bias

* controls near their locked values at tt
vvtn vtn 0 1.16
vvqn vqn 0 0.62

* inputs at vcm; the Q pair would latch a unit with tied inputs, so 10 kOhm holds its outputs at balance
xunit vcm vcm vcm vcm out_p out_n vtn vqn vcm ib_u1 vdd 0 tune_unit
rdiff out_p out_n 10k

.control
set num_threads=1
op
let cm_offset_mv = ((v(out_p) + v(out_n)) / 2 - v(vcm)) * 1e3
print cm_offset_mv
.endc
.end
