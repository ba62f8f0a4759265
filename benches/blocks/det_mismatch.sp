tune_det pair as in the amplitude loop, quiescent and signal currents of each detector

.param fosc=5e6
.param aosc=81.25m
.param aref=57.5m
.param ton=3u
.param vc_lock=1.03
.param qint_lock=0.70

* supply and host bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vcm vc_mid vtap ib_u1 ib_u2 ib_u3 ib_u4 ib_pd ib_vi ib_comp ib_clamp vdd 0 tune_bias
vrst rst_n 0 {vdd}

* Q steering tail from the V/I at the locked vc
vvc vc 0 {vc_lock}
xvi vc vc_mid vtn itq ib_vi vdd 0 tune_vi
cw_vtn vtn 0 150f
cw_vqn vqn 0 150f

* oscillator, 325 mVpp differential about vcm through 1 kOhm each side, from ton
ecm m_cm 0 vcm 0 1
vmp mp_source m_cm sin(0 {aosc} {fosc} {ton})
vmn mn_source m_cm sin(0 {-aosc} {fosc} {ton})
rmp mp_source m_p 1k
rmn mn_source m_n 1k

* reference square, 230 mVpp differential about 0.9 V with 1 ns edges, from ton
* a step of half the swing holds each side at its mean until the first edge, so the
* ac coupling sees no level shift when the square starts
vsq_p sqp_square 0 pulse({0.9-aref} {0.9+aref} {ton} 1n 1n {0.5/fosc-1n} {1/fosc})
vsq_n sqn_square 0 pulse({0.9+aref} {0.9-aref} {ton} 1n 1n {0.5/fosc-1n} {1/fosc})
vsh_p sqp_source sqp_square pulse({aref} 0 {ton} 1n 1n 1 2)
vsh_n sqn_source sqn_square pulse({-aref} 0 {ton} 1n 1n 1 2)
rsq_p sqp_source sq_p 1k
rsq_n sqn_source sq_n 1k

* both detectors into the Q amplifier, the integrating outputs through ammeters
xdosc m_p m_n vtap det_osc iosc2 rst_n vdd 0 tune_det
xdref sq_p sq_n vtap det_ref iref2 rst_n vdd 0 tune_det
vam_osc iosc det_osc 0
vam_ref iref det_ref 0
xqamp iosc iref qint itq vcm vtap vqn vdd 0 iosc2 iref2 rst_n tune_qamp

* Q integrator held at its locked level, so the error cascode stays in saturation
vqint qint 0 {qint_lock}

.control
set num_threads=1
tran 0.2n 13u 0 1n

* quiescent currents before ton, then with signal from 6 us after it, ten periods each
meas tran osc_quiet avg i(vam_osc) from=1u to=3u
meas tran ref_quiet avg i(vam_ref) from=1u to=3u
meas tran osc_early avg i(vam_osc) from=9u to=11u
meas tran ref_early avg i(vam_ref) from=9u to=11u
meas tran osc_signal avg i(vam_osc) from=11u to=13u
meas tran ref_signal avg i(vam_ref) from=11u to=13u

let signal_osc = osc_signal - osc_quiet
let signal_ref = ref_signal - ref_quiet
let quiet_ua = osc_quiet * 1e6
let signal_ua = signal_osc * 1e6
let signal_ref_ua = signal_ref * 1e6
let offset_pct = 100 * (osc_quiet - ref_quiet) / signal_osc
let gain_mismatch_pct = 100 * (signal_osc - signal_ref) / signal_osc
let mismatch_pct = 100 * (osc_signal - ref_signal) / signal_osc
let settle_pct = 100 * ((osc_signal - ref_signal) - (osc_early - ref_early)) / signal_osc
let amplitude_shift_pct = mismatch_pct / 2

print quiet_ua
print signal_ua
print signal_ref_ua
print offset_pct
print gain_mismatch_pct
print settle_pct
print mismatch_pct
print amplitude_shift_pct
.endc

.end
