tune_unit f_u and excess phase against vc through tune_vi, at the master's loads
.include @header@
.include @netlist@

* supply and host bias
vsupply vdd 0 @vdd@
ibias vdd ibias 10u
xbias ibias vcm vc_mid vtap ib_u1 ib_u2 ib_u3 ib_u4 ib_pd ib_vi ib_comp ib_clamp vdd 0 tune_bias

* tuning voltage, the V/I with an ammeter on its Q share, and the vtn bus
vvc vc 0 dc 0.9 ac 0
xvi vc vc_mid vtn itq_vi ib_vi vdd 0 tune_vi
vam_itq itq itq_vi 0
cw_vtn vtn 0 150f

* vqn bus from a source, the bisection finds the locked value
vvqn vqn 0 0.5
cw_vqn vqn 0 150f

* unit under test, A driven differentially about vcm
ecm_a a_cm 0 vcm 0 1
va_p a_p a_cm dc 0 ac 0.5
va_n a_n a_cm dc 0 ac -0.5
xu1 a_p a_n vcm vcm m1_p m1_n vtn vqn vcm ib_u1 vdd 0 tune_unit

* its load unit, and the slave's two units on the buses
xu2 m1_p m1_n vcm vcm m2_p m2_n vtn vqn vcm ib_u2 vdd 0 tune_unit
xu3 vcm vcm vcm vcm s1_p s1_n vtn vqn vcm ib_u3 vdd 0 tune_unit
xu4 vcm vcm vcm vcm s2_p s2_n vtn vqn vcm ib_u4 vdd 0 tune_unit

* the master's reset switches, open
vrst rst_n 0 @vdd@
xsh1 m1_p m1_n rst_n vdd 0 tune_short
xsh2 m2_p m2_n rst_n vdd 0 tune_short

* the integrators' differential outputs are closed by 1 MH for dc only
l1 m1_p m1_n 1meg
l2 m2_p m2_n 1meg
l3 s1_p s1_n 1meg
l4 s2_p s2_n 1meg

* m1 loads: phase detector with the clock at rest, detector, comparator, wiring
* the comparator gets 100 mV of offset so that its latch rests in one state, as it does
* for most of a period; balanced, it sits on its metastable point and its load jumps
vref clk_ref 0 0
xclk clk_ref clk clkb vdd 0 tune_clkbuf
vlock lock 0 @vdd@
xpd m1_p m1_n clkb clk lock vc ib_pd vdd 0 rst_n tune_pd
xdosc m1_p m1_n vtap iosc iosc2 rst_n vdd 0 tune_det
vcomp_offset m1_p comp_p 0.1
xcomp comp_p m1_n vco_clk ib_comp vdd 0 tune_comp
cw_m1p m1_p 0 60f
cw_m1n m1_n 0 60f
cw_clk clk 0 20f
cw_clkb clkb 0 20f
cw_vco vco_clk 0 10f

* m2 carries tune_core's 60 fF of wiring and 110 fF in place of the slave's s2 loads
cw_m2p m2_p 0 170f
cw_m2n m2_n 0 170f

* Q preset: the reference detector at rest and the Q integrator held at vtap
vsq_p sq_p 0 0.9
vsq_n sq_n 0 0.9
xdref sq_p sq_n vtap iref iref2 rst_n vdd 0 tune_det
eqh q_hold 0 vtap 0 1
lqh q_hold qint 1k
xqamp iosc iref qint itq vcm vtap vqn_pre vdd 0 iosc2 iref2 rst_n tune_qamp
cw_pre vqn_pre 0 150f

.control
set num_threads=1
compose vc_values values @vc_values@
let npoints = length(vc_values)
let vqn_top = @vqn_top@
let dvq = 5m
let dvc = 10m
let nsteps = 19

* state lives in the const plot and is written by index from the analysis plots
let vc_now = 0
let vtn_now = 0
let vc_mid_now = 0
let itq_now = 0
let vqn_preset = 0
let lo = 0
let hi = 0
let lag_lo = 0
let lag_hi = 0
let side = 0
let bracket = 0
let vqn_lock = 0
let vc_step = 0
let vqn_step = 0
let fu_step = 0
let lag_step = 0
let lag5_step = 0
let fu_vqn0 = 0
let lag_vqn0 = 0
let lag5_vqn0 = 0
let fu_lock = 0
let lag_lock = 0
let lag5_lock = 0
let lag_up = 0
let lag_down = 0
let fu_up = 0
let fu_down = 0
let fu_preset = 0
let lag_preset = 0
let lag5_preset = 0

* per vc point, steps 0 and 1 bracket the locked vqn, 2 to 8 halve, 9 to 12 are
* false-position steps, 13 is at the lock, then vqn and vc either side, then the preset
* a unit whose gain stays below one counts as leading by 90 degrees if it is lossy at
* low frequency, and as lagging by 90 if its negative conductance exceeds its gm
let point = 0
while point < npoints
  if npoints > 1
    let vc_now[0] = vc_values[point]
  else
    let vc_now[0] = vc_values
  end
  alter vvc dc = $&vc_now
  op
  let vtn_now[0] = v(vtn)
  let vc_mid_now[0] = v(vc_mid)
  let itq_now[0] = i(vam_itq)
  let vqn_preset[0] = v(vqn_pre)
  destroy all
  let lo[0] = 0
  let hi[0] = vqn_top
  let side[0] = 0
  let bracket[0] = 1
  let vqn_lock[0] = 0
  let step = 0
  while step < nsteps
    if bracket = 0
      if step > 1
        if step < 13
          let step = 13
        end
      end
    end
    let vc_step[0] = vc_now
    let vqn_step[0] = 0.5*(lo + hi)
    if step = 0
      let vqn_step[0] = 0
    end
    if step = 1
      let vqn_step[0] = vqn_top
    end
    if step > 8
      if step < 13
        let vqn_step[0] = lo - lag_lo*(hi - lo)/(lag_hi - lag_lo)
      end
    end
    if step > 12
      let vqn_step[0] = vqn_lock
    end
    if step = 14
      let vqn_step[0] = vqn_lock + dvq
    end
    if step = 15
      let vqn_step[0] = vqn_lock - dvq
    end
    if step = 16
      let vc_step[0] = vc_now + dvc
    end
    if step = 17
      let vc_step[0] = vc_now - dvc
    end
    if step = 18
      let vqn_step[0] = vqn_preset
    end
    alter vvc dc = $&vc_step
    alter vvqn dc = $&vqn_step
    ac dec 50 10k 60meg
    let h = (v(m1_p) - v(m1_n)) / (v(a_p) - v(a_n))
    let hm = mag(h)
    let hp = cph(h)*180/pi
    let fu = -1
    let hm_first = hm[0]
    let hm_least = minimum(hm)
    if hm_first > 1
      if hm_least < 1
        meas ac fu when hm=1 fall=1
      end
    end
    let fu_step[0] = fu
    meas ac ph_5m find hp at=5e6
    let lag5_step[0] = -(ph_5m + 90)
    let h_low = real(h)
    let lag_step[0] = 90
    if h_low[0] > 0
      let lag_step[0] = -90
    end
    if fu > 0
      meas ac ph_fu find hp at=$&fu
      let lag_step[0] = -(ph_fu + 90)
    end
    destroy all
    if step = 0
      let lag_lo[0] = lag_step
      let lag_vqn0[0] = lag_step
      let fu_vqn0[0] = fu_step
      let lag5_vqn0[0] = lag5_step
    end
    if step = 1
      let lag_hi[0] = lag_step
      if lag_lo > 0
        let bracket[0] = 0
        let vqn_lock[0] = 0
      end
      if lag_hi < 0
        let bracket[0] = 0
        let vqn_lock[0] = vqn_top
      end
    end
    if step > 1
      if step < 13
        if bracket = 1
          if lag_step < 0
            let lo[0] = vqn_step
            let lag_lo[0] = lag_step
            if side = -1
              let lag_hi[0] = 0.5*lag_hi
            end
            let side[0] = -1
          else
            let hi[0] = vqn_step
            let lag_hi[0] = lag_step
            if side = 1
              let lag_lo[0] = 0.5*lag_lo
            end
            let side[0] = 1
          end
          if step < 9
            let side[0] = 0
          end
          let vqn_lock[0] = lo - lag_lo*(hi - lo)/(lag_hi - lag_lo)
        end
      end
    end
    if step = 13
      let fu_lock[0] = fu_step
      let lag_lock[0] = lag_step
      let lag5_lock[0] = lag5_step
    end
    if step = 14
      let lag_up[0] = lag_step
    end
    if step = 15
      let lag_down[0] = lag_step
    end
    if step = 16
      let fu_up[0] = fu_step
    end
    if step = 17
      let fu_down[0] = fu_step
    end
    if step = 18
      let fu_preset[0] = fu_step
      let lag_preset[0] = lag_step
      let lag5_preset[0] = lag5_step
    end
    let step = step + 1
  end
  let kvco = (fu_up - fu_down)/(2*dvc)
  let dlag_dvqn = (lag_up - lag_down)/(2*dvq)
  echo "budget_point $&vc_now $&vtn_now $&vqn_lock $&bracket $&fu_lock $&lag_lock $&lag5_lock $&kvco $&dlag_dvqn $&fu_vqn0 $&lag_vqn0 $&lag5_vqn0 $&vqn_preset $&fu_preset $&lag_preset $&lag5_preset $&vc_mid_now $&itq_now"
  let point = point + 1
end

* at the last point only: the unit at one more vqn, then the V/I's transfer from vc to
* vtn with the vqn bus at its locked value
if @vi_ac@ = 1
  alter vvc dc = $&vc_now
  alter vvqn dc = @vqn_extra@
  ac dec 50 10k 60meg
  let h = (v(m1_p) - v(m1_n)) / (v(a_p) - v(a_n))
  let hp = cph(h)*180/pi
  meas ac ph_5m find hp at=5e6
  let lag5_extra = -(ph_5m + 90)
  echo "budget_extra $&lag5_extra"
  destroy all
  alter vvqn dc = $&vqn_lock
  alter va_p acmag = 0
  alter va_n acmag = 0
  alter vvc acmag = 1
  ac dec 20 1k 100meg
  let hv = v(vtn)/v(vc)
  let hv_re = real(hv)
  let hv_im = imag(hv)
  set wr_singlescale
  set wr_vecnames
  wrdata vi_ac.dat hv_re hv_im
end
.endc
.end
