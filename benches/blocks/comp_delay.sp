tune_comp trip points, delay and toggling from 4 to 7 MHz
.param vcm=0.85 amp=0.325 fin=5e6 ramp=1

* supply and host bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* input through 1 kOhm each side: a slow 100 mV differential triangle for the trip points,
* or the oscillator's 325 mVpp differential sine
vdiff diff_source 0 pwl(0 -0.05 2u 0.05 4u -0.05)
vsine sine_source 0 sin(0 {amp/2} {fin})
bp p_source 0 v = {vcm} + 0.5*({ramp}*v(diff_source) + (1 - {ramp})*v(sine_source))
bn n_source 0 v = {vcm} - 0.5*({ramp}*v(diff_source) + (1 - {ramp})*v(sine_source))
rp p_source in_p 1k
rn n_source in_n 1k

xcomp in_p in_n out ibias vdd 0 tune_comp
* lock detector input
cload out 0 5f

.control
set num_threads=1

* trip points on the triangle, which moves 50 mV per us
tran 1n 4u 0 1n
let half = 0.5*v(vdd)[1]
meas tran t_up when v(out)=$&half rise=1
meas tran t_down when v(out)=$&half fall=1
let trip_up_mv = (-0.05 + 0.05*t_up/1u)*1e3
let trip_down_mv = (0.05 - 0.05*(t_down - 2u)/1u)*1e3
let hyst_mv = trip_up_mv - trip_down_mv
meas tran idd avg i(vsupply) from=0 to=4u
let idd_ua = -idd*1e6
print trip_up_mv trip_down_mv hyst_mv idd_ua
destroy all

* delay from the input zero crossing to the output at half supply, and the output period,
* which equals the input period only when every cycle gives exactly one pair of edges
compose frequencies values 4e6 5e6 7e6
let rise_delays = vector(3)
let fall_delays = vector(3)
let period_errors = vector(3)
alterparam ramp=0
foreach case 0 1 2
  setplot const
  let f = frequencies[$case]
  alterparam fin=$&f
  reset
  tran 0.1n 2.2u 0 0.1n
  let half = 0.5*v(vdd)[1]
  let vin = v(in_p) - v(in_n)
  meas tran in_rise when vin=0 rise=1 td=1u
  meas tran out_rise when v(out)=$&half rise=1 td=in_rise
  meas tran in_fall when vin=0 fall=1 td=1u
  meas tran out_fall when v(out)=$&half fall=1 td=in_fall
  meas tran first_edge when v(out)=$&half rise=1 td=0.4u
  meas tran fifth_edge when v(out)=$&half rise=5 td=0.4u
  let rise_delays[$case] = (out_rise - in_rise)*1e9
  let fall_delays[$case] = (out_fall - in_fall)*1e9
  let period_errors[$case] = ((fifth_edge - first_edge)/4*const.frequencies[$case] - 1)*100
  destroy all
end
setplot const
let delay_rise_5m_ns = rise_delays[1]
let delay_fall_5m_ns = fall_delays[1]
let delay_rise_4m_ns = rise_delays[0]
let delay_rise_7m_ns = rise_delays[2]
let period_error_4m_pct = period_errors[0]
let period_error_5m_pct = period_errors[1]
let period_error_7m_pct = period_errors[2]
print delay_rise_5m_ns delay_fall_5m_ns delay_rise_4m_ns delay_rise_7m_ns
print period_error_4m_pct period_error_5m_pct period_error_7m_pct
.endc
.end
