reset clamp, preset of the loop filter and the Q integrator from a discharged start

.param vc_mid=0.9
.param vq_pre=1.1
.param trelease=3u

* supplies, the first clamp on its own so that its current can be measured
vvdd vdd 0 PWL(0 0 1u {vdd})
vvdd2 vdd2 0 PWL(0 0 1u {vdd})
vbench vdd_bench 0 PWL(0 0 1u {vdd})

* ibias from a pfet mirror, as in the bias block
iref ref 0 10u
xref ref ref vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror ibias ref vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror2 ibias2 ref vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* presets, high impedance gate biases
vmid mid_src 0 PWL(0 0 1u {vc_mid})
rmid mid_src vc_mid 10k
vpre pre_src 0 PWL(0 0 1u {vq_pre})
rpre pre_src vq_pre 10k

* the second clamp sees the presets at the other ends of their range
vmid2 mid2_src 0 PWL(0 0 1u {vq_pre})
rmid2 mid2_src vc_mid2 10k
vpre2 pre2_src 0 PWL(0 0 1u {vc_mid})
rpre2 pre2_src vq_pre2 10k

* host reset, released at 3 us with a 1 ns edge
vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+1n} {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 20f

* loads, all discharged at power-up: vc, the MOS capacitor of the R-C1 node, the Q integrator
cvc vc 0 5p
xrc1 0 rc1 0 0 sky130_fd_pr__nfet_01v8 W=300 L=20 nf=10 ad=43.5 as=52.2 pd=380 ps=456
cqint qint 0 10p

cvc2 vc2 0 5p
xrc1_2 0 rc1_2 0 0 sky130_fd_pr__nfet_01v8 W=300 L=20 nf=10 ad=43.5 as=52.2 pd=380 ps=456
cqint2 qint2 0 10p

xclamp rst_n vc rc1 qint vc_mid vq_pre ibias vdd 0 tune_clamp
xclamp2 rst_n vc2 rc1_2 qint2 vc_mid2 vq_pre2 ibias2 vdd2 0 tune_clamp

.control
set num_threads=1
tran 0.5n 10u 0 2n

let idd = -i(vvdd)
meas tran vc_before find v(vc) at=2.99u
meas tran rc1_before find v(rc1) at=2.99u
meas tran qint_before find v(qint) at=2.99u
meas tran mid_before find v(vc_mid) at=2.99u
meas tran pre_before find v(vq_pre) at=2.99u
meas tran vc_after avg v(vc) from=3.5u to=4u
meas tran vc_end avg v(vc) from=9.5u to=10u
meas tran rc1_after avg v(rc1) from=3.5u to=4u
meas tran qint_after avg v(qint) from=3.5u to=4u
meas tran vc2_before find v(vc2) at=2.99u
meas tran rc1_2_before find v(rc1_2) at=2.99u
meas tran qint2_before find v(qint2) at=2.99u
meas tran mid2_before find v(vc_mid2) at=2.99u
meas tran pre2_before find v(vq_pre2) at=2.99u
meas tran vc2_after avg v(vc2) from=3.5u to=4u
meas tran idd_in_reset avg idd from=2.5u to=2.9u
meas tran idd_out_of_reset avg idd from=5u to=10u
meas tran ibias_in_reset find v(ibias) at=2.9u

let vc_preset_err_mv = (vc_before - mid_before) * 1e3
let rc1_preset_err_mv = (rc1_before - mid_before) * 1e3
let qint_preset_err_mv = (qint_before - pre_before) * 1e3
let vc_preset_err_swapped_mv = (vc2_before - mid2_before) * 1e3
let rc1_preset_err_swapped_mv = (rc1_2_before - mid2_before) * 1e3
let qint_preset_err_swapped_mv = (qint2_before - pre2_before) * 1e3
let release_step_swapped_mv = (vc2_after - vc2_before) * 1e3
let release_step_mv = (vc_after - vc_before) * 1e3
let rc1_step_mv = (rc1_after - rc1_before) * 1e3
let qint_step_mv = (qint_after - qint_before) * 1e3
let vc_drift_uv_per_us = (vc_end - vc_after) * 1e6 / 6
let idd_reset_ua = idd_in_reset * 1e6
let idd_off_na = idd_out_of_reset * 1e9
let ibias_v = ibias_in_reset

print vc_preset_err_mv rc1_preset_err_mv qint_preset_err_mv
print vc_preset_err_swapped_mv rc1_preset_err_swapped_mv qint_preset_err_swapped_mv
print release_step_mv release_step_swapped_mv rc1_step_mv qint_step_mv vc_drift_uv_per_us
print idd_reset_ua idd_off_na ibias_v
.endc

.end
