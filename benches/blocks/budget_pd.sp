tune_pd gain from clocked transients, output compliance and output mirror response
.include @header@
.include @netlist@
.param fclk=5e6 amp=0.325 phase=0 narrow=0

* supply and host bias
vsupply vdd 0 @vdd@
ibias vdd ibias 10u
xbias ibias vcm vc_mid vtap ib_u1 ib_u2 ib_u3 ib_u4 ib_pd ib_vi ib_comp ib_clamp vdd 0 tune_bias

* oscillator stand-in, 325 mVpp differential about vcm through 1 kOhm each side
ecm m_cm 0 vcm 0 1
vmp mp_source m_cm dc 0 ac 0.5 sin(0 {amp/4} {fclk} 0 0 {phase})
vmn mn_source m_cm dc 0 ac -0.5 sin(0 {-amp/4} {fclk} 0 0 {phase})
rmp mp_source m_p 1k
rmn mn_source m_n 1k

* reference clock through the real buffer, 1 ns edges through 50 Ohm
vref ref_source 0 dc 0 pulse(0 @vdd@ 0 1n 1n {0.5/fclk-1n} {1/fclk})
rref ref_source clk_ref 50
xclk clk_ref clk clkb vdd 0 tune_clkbuf
cw_clk clk 0 20f
cw_clkb clkb 0 20f

* phase detector wired as in tune_core, out of reset, into vc held at the corner's locked value
vnarrow narrow 0 {narrow*@vdd@}
vrst rst_n 0 @vdd@
xpd m_p m_n clkb clk narrow vc ib_pd vdd 0 rst_n tune_pd
vvc vc 0 @vc@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let delta = 0.1
let angle = vector(4)*pi/2
let current = vector(4)
let pair = vector(2)

* compliance: clock at rest, the input held at plus and minus the sine's peak
alter vmp dc = @peak_half@
alter vmn dc = -@peak_half@
dc vvc 0 @vdd@ 0.01
let ivc = i(vvc)
wrdata pd_dc_plus.dat ivc
destroy all
alter vmp dc = -@peak_half@
alter vmn dc = @peak_half@
dc vvc 0 @vdd@ 0.01
let ivc = i(vvc)
wrdata pd_dc_minus.dat ivc
destroy all
alter vmp dc = 0
alter vmn dc = 0

* output mirror response with the clock at rest, both gears
ac dec 20 1k 100meg
let ivc_re = real(i(vvc))
let ivc_im = imag(i(vvc))
wrdata pd_ac_wide.dat ivc_re ivc_im
destroy all
alterparam narrow=1
reset
ac dec 20 1k 100meg
let ivc_re = real(i(vvc))
let ivc_im = imag(i(vvc))
wrdata pd_ac_narrow.dat ivc_re ivc_im
destroy all

* gain: four phases give the quadrature, two more straddle it by 0.1 rad
if @gain@ = 1
  foreach gear 0 1
    alterparam narrow=$gear
    foreach step 0 1 2 3
      let ph = $step*90
      alterparam phase=$&ph
      reset
      tran 0.5n 3u 0.9u 0.5n
      meas tran mean_current avg i(vvc) from=1u to=3u
      let current[$step] = mean_current
      destroy all
    end
    let a = 2*mean(current*cos(angle))
    let b = 2*mean(current*sin(angle))
    let offset = mean(current)
    let fit = sqrt(a^2 + b^2)
    let theta = atan(b/a)
    if a < 0
      let theta = theta + pi
    end
    let quadrature = theta + pi/2 + offset/fit
    foreach side 0 1
      let ph = (quadrature + (2*$side - 1)*delta)*180/pi
      alterparam phase=$&ph
      reset
      tran 0.5n 3u 0.9u 0.5n
      meas tran mean_current avg i(vvc) from=1u to=3u
      let pair[$side] = mean_current
      destroy all
    end
    let slope = (pair[1] - pair[0])/(2*delta)
    let quadrature_deg = quadrature*180/pi
    echo "budget_pd $gear $&slope $&fit $&offset $&quadrature_deg"
  end
end
.endc
.end
