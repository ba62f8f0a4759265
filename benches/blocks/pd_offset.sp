tune_pd static output offset at quadrature, both gears, over the vc range
.param vcm=0.9 narrow=0 clock=1

* supply and host bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* no input signal, so what is left is the current that the loop sees at quadrature
vmp mp_source 0 {vcm}
vmn mn_source 0 {vcm}
rmp mp_source m_p 1k
rmn mn_source m_n 1k

* clock held in either state; the mean of the two is the average over a 50% duty cycle
vclk clk_source 0 {clock*vdd}
vclkb clkb_source 0 {(1 - clock)*vdd}
rclk clk_source clk 50
rclkb clkb_source clkb 50
vnarrow narrow_source 0 {narrow*vdd}
rnarrow narrow_source narrow 1k

xpd m_p m_n clk clkb narrow vc ibias vdd 0 vdd tune_pd
vvc vc 0 0.9

.control
set num_threads=1
let currents = vector(12)
let index = 0
foreach gear 0 1
  foreach level 0.4 0.9 1.4
    foreach state 0 1
      setplot const
      alterparam narrow=$gear
      alterparam clock=$state
      reset
      alter vvc dc=$level
      op
      let const.currents[const.index] = i(vvc)
      let const.index = const.index + 1
      destroy all
    end
  end
end
setplot const
let offset_wide_ua = (currents[2] + currents[3])/2*1e6
let offset_wide_0v4_ua = (currents[0] + currents[1])/2*1e6
let offset_wide_1v4_ua = (currents[4] + currents[5])/2*1e6
let offset_narrow_ua = (currents[8] + currents[9])/2*1e6
let offset_narrow_0v4_ua = (currents[6] + currents[7])/2*1e6
let offset_narrow_1v4_ua = (currents[10] + currents[11])/2*1e6
print offset_wide_ua offset_wide_0v4_ua offset_wide_1v4_ua
print offset_narrow_ua offset_narrow_0v4_ua offset_narrow_1v4_ua
.endc
.end
