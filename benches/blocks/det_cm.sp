square-law detector, input common mode and square-law departure

.param fosc=5e6
.param fref=5e6
.param aosc=81.25m
.param aref=57.5m
.param cmosc=1.0
.param cmref=0.9
.param itap=2u
.param vhold=1.1

* supply and the bias tap diode, one detector device at 2 uA, as in tune_bias
vvdd vdd 0 PWL(0 0 1u {vdd})
itap vdd vtap PWL(0 0 1u {itap})
xdiode vtap vtap 0 0 sky130_fd_pr__nfet_01v8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common mode of both inputs, +5 mV at 12 us and -5 mV at 20 us
vstep step 0 PWL(0 0 12u 0 12.001u 5m 20u 5m 20.001u -5m)
vcmosc cmosc step PWL(0 0 1u {cmosc})
vcmref cmref step PWL(0 0 1u {cmref})

* oscillator, 325 mVpp differential
vosc_p osc_src_p cmosc SIN(0 {aosc} {fosc})
vosc_n osc_src_n cmosc SIN(0 {-aosc} {fosc})
rosc_p osc_src_p osc_p 1k
rosc_n osc_src_n osc_n 1k

* reference square, 230 mVpp differential with 1 ns edges
vref_p ref_src_p cmref PULSE({-aref} {aref} 50n 1n 1n {0.5/fref-1n} {1/fref})
vref_n ref_src_n cmref PULSE({aref} {-aref} 50n 1n 1n {0.5/fref-1n} {1/fref})
rref_p ref_src_p ref_p 1k
rref_n ref_src_n ref_n 1k

* a third detector without signal gives the quiescent current
rquiet_p cmosc quiet_p 1k
rquiet_n cmosc quiet_n 1k

xosc osc_p osc_n vtap idet_osc idet2_osc vdd vdd 0 tune_det
xref ref_p ref_n vtap idet_ref idet2_ref vdd vdd 0 tune_det
xquiet quiet_p quiet_n vtap idet_quiet idet2_quiet vdd vdd 0 tune_det

* idet held where the mirror of the amplitude integrator keeps it
vhold_osc idet_osc 0 {vhold}
vhold_ref idet_ref 0 {vhold}
vhold_quiet idet_quiet 0 {vhold}
vhold2_osc idet2_osc 0 {vhold}
vhold2_ref idet2_ref 0 {vhold}
vhold2_quiet idet2_quiet 0 {vhold}

.control
set num_threads=1
tran 0.2n 28u 0 1n

let iosc = -i(vhold_osc)
let iref = -i(vhold_ref)
let iquiet = -i(vhold_quiet)
let vdiff_osc = v(osc_p) - v(osc_n)
let vdiff_ref = v(ref_p) - v(ref_n)
let sq_osc = vdiff_osc * vdiff_osc
let sq_ref = vdiff_ref * vdiff_ref

* steady state, ten periods before the first step
meas tran osc_avg avg iosc from=10u to=12u
meas tran ref_avg avg iref from=10u to=12u
meas tran quiet_avg avg iquiet from=10u to=12u
meas tran ms_osc avg sq_osc from=10u to=12u
meas tran ms_ref avg sq_ref from=10u to=12u

* common mode +5 mV and -5 mV, each after 6 us of settling
meas tran osc_plus avg iosc from=18u to=20u
meas tran ref_plus avg iref from=18u to=20u
meas tran osc_minus avg iosc from=26u to=28u
meas tran ref_minus avg iref from=26u to=28u

let signal_ua = (osc_avg - quiet_avg) * 1e6
let signal_square_ua = (ref_avg - quiet_avg) * 1e6
let quiet_ua = quiet_avg * 1e6
let conv_ua_per_v2 = signal_ua / ms_osc
let conv_square_ua_per_v2 = signal_square_ua / ms_ref
let departure_pct = 100 * (conv_ua_per_v2 - conv_square_ua_per_v2) / conv_ua_per_v2
let signal_diff_pct = 100 * (signal_ua - signal_square_ua) / signal_ua
let rms_osc_mv = sqrt(ms_osc) * 1e3
let rms_square_mv = sqrt(ms_ref) * 1e3
let cm_pct_per_mv = 100 * (osc_plus - osc_minus) * 1e6 / 10 / signal_ua
let cm_plus_pct_per_mv = 100 * (osc_plus - osc_avg) * 1e6 / 5 / signal_ua
let cm_minus_pct_per_mv = 100 * (osc_avg - osc_minus) * 1e6 / 5 / signal_ua
let cm_square_pct_per_mv = 100 * (ref_plus - ref_minus) * 1e6 / 10 / signal_square_ua

* power-up error of the output difference, period by period
let steady = osc_avg - ref_avg
let start = 1.2u
let settle_after_ramp_us = 0
let error_at_3us_pct = 0
while start < 9.8u
  let stop = start + 0.2u
  meas tran osc_window avg iosc from=$&start to=$&stop
  meas tran ref_window avg iref from=$&start to=$&stop
  let error_pct = 100 * (osc_window - ref_window - steady) * 1e6 / signal_ua
  if abs(error_pct) > 1
    let settle_after_ramp_us = (stop - 1u) * 1e6
  end
  if abs(start - 3u) < 1n
    let error_at_3us_pct = error_pct
  end
  let start = stop
end

print quiet_ua signal_ua signal_square_ua rms_osc_mv rms_square_mv
print conv_ua_per_v2 conv_square_ua_per_v2 departure_pct signal_diff_pct
print cm_pct_per_mv cm_plus_pct_per_mv cm_minus_pct_per_mv cm_square_pct_per_mv
print error_at_3us_pct settle_after_ramp_us
.endc

.end
