tune_det gain at the oscillator's amplitude, and tune_qamp from the detector current to vqn
.include @header@
.include @netlist@
.param fosc=5e6 amp=0.325 aref=0.0575 qhold=0.7 lhold=1u isig_osc=0 isig_ref=0 running=1

* supply and host bias
vsupply vdd 0 @vdd@
ibias vdd ibias 10u
xbias ibias vcm vc_mid vtap ib_u1 ib_u2 ib_u3 ib_u4 ib_pd ib_vi ib_comp ib_clamp vdd 0 tune_bias

* V/I at the corner's locked vc for the Q tail, the four units on both buses
vvc vc 0 @vc@
xvi vc vc_mid vtn itq ib_vi vdd 0 tune_vi
xu1 vcm vcm vcm vcm u1_p u1_n vtn vqn vcm ib_u1 vdd 0 tune_unit
xu2 vcm vcm vcm vcm u2_p u2_n vtn vqn vcm ib_u2 vdd 0 tune_unit
xu3 vcm vcm vcm vcm u3_p u3_n vtn vqn vcm ib_u3 vdd 0 tune_unit
xu4 vcm vcm vcm vcm u4_p u4_n vtn vqn vcm ib_u4 vdd 0 tune_unit
l1 u1_p u1_n 1k
l2 u2_p u2_n 1k
l3 u3_p u3_n 1k
l4 u4_p u4_n 1k
cw_vtn vtn 0 150f
cw_vqn vqn 0 150f

* oscillator, 325 mVpp differential sine about vcm through 1 kOhm each side
ecm m_cm 0 vcm 0 1
vmp mp_source m_cm sin(0 {amp/4} {fosc})
vmn mn_source m_cm sin(0 {-amp/4} {fosc})
rmp mp_source m_p 1k
rmn mn_source m_n 1k

* reference square, 230 mVpp differential about 0.9 V through 1 kOhm each side
* a step of half the swing holds each side at its mean until the first edge, so the
* ac coupling starts balanced instead of settling for tens of microseconds
vsq_p sqp_square 0 pulse({0.9-aref} {0.9+aref} 10n 1n 1n {0.5/fosc-1n} {1/fosc})
vsq_n sqn_square 0 pulse({0.9+aref} {0.9-aref} 10n 1n 1n {0.5/fosc-1n} {1/fosc})
vsh_p sqp_source sqp_square pulse({aref} 0 10n 1n 1n 1 2)
vsh_n sqn_source sqn_square pulse({-aref} 0 10n 1n 1n 1 2)
rsq_p sqp_source sq_p 1k
rsq_n sqn_source sq_n 1k

* both detectors into the Q amplifier, the integrating outputs through ammeters
vrst rst_n 0 {running*@vdd@}
xdosc m_p m_n vtap det_osc iosc2 rst_n vdd 0 tune_det
xdref sq_p sq_n vtap det_ref iref2 rst_n vdd 0 tune_det
vam_osc iosc det_osc 0
vam_ref iref det_ref 0
xqamp iosc iref qint itq vcm vtap vqn vdd 0 iosc2 iref2 rst_n tune_qamp

* the Q integrator held for dc, through 1 GH for the ac and 1 uH elsewhere, because the
* transient stalls at its first step with 1 GH; the detectors' signal terms as dc sinks on
* both outputs for the operating points; the ac test current adds to the oscillator's
* integrating output
vqh q_hold 0 {qhold}
lqh q_hold qint {lhold}
isig_osc iosc 0 dc {isig_osc} ac 1
isig_ref iref 0 dc {isig_ref}
isig_osc2 iosc2 0 dc {isig_osc}
isig_ref2 iref2 0 dc {isig_ref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let scales = vector(3)*0.05 + 0.95
let osc_current = vector(3)
let ref_current = vector(3)
let vtap_now = 0
let osc_rest = 0
let ref_rest = 0
let isig = 0
let vqn_preset = 0
let vqn_preset_reset = 0
let qint_found = -1

* detector currents over whole periods at 95, 100 and 105 % of the amplitude
foreach step 0 1 2
  let amp_step = 0.325*scales[$step]
  alterparam amp=$&amp_step
  reset
  tran 0.5n 4u 1.9u 0.5n
  meas tran osc_mean avg i(vam_osc) from=2u to=4u
  meas tran ref_mean avg i(vam_ref) from=2u to=4u
  let osc_current[$step] = osc_mean
  let ref_current[$step] = ref_mean
  destroy all
end
let det_gain = (osc_current[2] - osc_current[0])/(0.1*0.325)

* quiescent currents, and the Q preset with the integrator at vtap, running and in reset
op
let vtap_now[0] = v(vtap)
let osc_rest[0] = i(vam_osc)
let ref_rest[0] = i(vam_ref)
destroy all
let isig[0] = ref_current[1] - ref_rest
alterparam qhold=$&vtap_now
reset
op
let vqn_preset[0] = v(vqn)
destroy all
alterparam running=0
reset
op
let vqn_preset_reset[0] = v(vqn)
destroy all
alterparam running=1

* locked operating point: both signal terms, the integrator where vqn is locked
alterparam isig_osc=$&isig
alterparam isig_ref=$&isig
reset
dc vqh 0.2 @qint_top@ 2m
let qint_lock = -1
meas dc qint_lock when v(vqn)=@vqn_lock@
let qint_found[0] = qint_lock
destroy all
if qint_found < 0
  echo "budget_error vqn does not reach @vqn_lock@ over the integrator's range"
else
  alterparam qhold=$&qint_found
  alterparam lhold=1g
  reset
  ac dec 20 100 100meg
  let zq_re = real(v(vqn))
  let zq_im = imag(v(vqn))
  wrdata amp_ac.dat zq_re zq_im
end

let osc_minus = osc_current[0]
let osc_nominal = osc_current[1]
let osc_plus = osc_current[2]
let ref_nominal = ref_current[1]
echo "budget_amp $&det_gain $&osc_minus $&osc_nominal $&osc_plus $&ref_nominal $&osc_rest $&ref_rest $&vtap_now $&vqn_preset $&vqn_preset_reset $&qint_found"
.endc
.end
