tune_pd conversion at the clock's odd harmonics, at 7/5 of the clock, in both gears
.param fclk=5e6 amp=0.325 vcm=0.85 mult=1 phase=0 narrow=0

* supply and host bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* oscillator stand-in, 325 mVpp differential through 1 kOhm each side
vmp mp_source 0 sin({vcm} {amp/4} {mult*fclk} 0 0 {phase})
vmn mn_source 0 sin({vcm} {-amp/4} {mult*fclk} 0 0 {phase})
rmp mp_source m_p 1k
rmn mn_source m_n 1k

* reference clock through the real buffer, 1 ns edges through 50 Ohm
vref ref_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rref ref_source clk_ref 50
xclkbuf clk_ref clk clkb vdd 0 tune_clkbuf
clock_detect clk 0 5f

* gear select
vnarrow narrow_source 0 {narrow*vdd}
rnarrow narrow_source narrow 1k

xpd m_p m_n clk clkb narrow vc ibias vdd 0 vdd tune_pd
vvc vc 0 0.9

.control
set num_threads=1

* cases: input frequency in clock periods, order of the phase response, gear, common mode
compose multiples values 1 3 5 7 1.4 1 1
compose orders values 1 1 1 1 5 1 1
compose gears values 0 0 0 0 0 1 0
compose modes values 0.85 0.85 0.85 0.85 0.85 0.85 1.05
let conversion = vector(7)
let offset = vector(7)
let phase_deg = vector(7)
let current = vector(8)
let angle = vector(8)*pi/4

* eight input phases per case, one period apart in the phase response
* the average runs over 1 us, a whole number of periods of the clock and of every input
foreach case 0 1 2 3 4 5 6
  setplot const
  let m = multiples[$case]
  let g = gears[$case]
  let cm = modes[$case]
  let h = orders[$case]
  alterparam mult=$&m
  alterparam narrow=$&g
  alterparam vcm=$&cm
  foreach step 0 1 2 3 4 5 6 7
    setplot const
    let ph = $step*45/h
    alterparam phase=$&ph
    reset
    tran 0.5n 2.2u 1.2u 0.5n
    meas tran average avg i(vvc) from=1.2u to=2.2u
    let current[$step] = average
    destroy all
  end
  setplot const
  let a = 2*mean(current*cos(angle))
  let b = 2*mean(current*sin(angle))
  let conversion[$case] = sqrt(a^2 + b^2)
  let offset[$case] = mean(current)
  let phase_deg[$case] = atan(b/a)*180/pi
  if a < 0
    let phase_deg[$case] = phase_deg[$case] + 180
  end
end

* current into vc, peak over the input phase and mean over it
let conv_1x_ua = conversion[0]*1e6
let conv_3x_ua = conversion[1]*1e6
let conv_5x_ua = conversion[2]*1e6
let conv_7x_ua = conversion[3]*1e6
let conv_7over5_ua = conversion[4]*1e6
let conv_narrow_ua = conversion[5]*1e6
let conv_cm_high_ua = conversion[6]*1e6
let offset_ua = offset[0]*1e6
let offset_narrow_ua = offset[5]*1e6
let offset_cm_high_ua = offset[6]*1e6
let narrow_ratio = conversion[5]/conversion[0]
let peak_phase_deg = phase_deg[0]
print conv_1x_ua conv_3x_ua conv_5x_ua conv_7x_ua conv_7over5_ua
print conv_narrow_ua narrow_ratio conv_cm_high_ua peak_phase_deg
print offset_ua offset_narrow_ua offset_cm_high_ua
.endc
.end
