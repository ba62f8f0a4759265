tune_unit large-signal output current against its A input and against its own output
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and host bias
vsupply vdd 0 $VDD
ibias vdd ibias 10u
xbias ibias vcm vc_mid vtap ib_u1 ib_u2 ib_u3 ib_u4 ib_pd ib_vi ib_comp ib_clamp vdd 0 tune_bias

* vtn from the V/I at the corner's 5 MHz vc, vqn where the unit's excess phase is nulled
vvc vc 0 $VC
xvi vc vc_mid vtn itq ib_vi vdd 0 tune_vi
vitq itq 0 0.5
cw_vtn vtn 0 150f
vvqn vqn 0 $VQN

* A input differential about vcm plus a shift, B at vcm
vx x 0 0
vshift shift 0 0
ea_cm a_cm vcm shift 0 1
ea_p a_p a_cm x 0 0.5
ea_n a_n a_cm x 0 -0.5

* outputs held differentially about vcm, through ammeters
vy y 0 0
eo_p hold_p vcm y 0 0.5
eo_n hold_n vcm y 0 -0.5
vam_p out_p hold_p 0
vam_n out_n hold_n 0

xu a_p a_n vcm vcm out_p out_n vtn vqn vcm ib_u1 vdd 0 tune_unit

* a second unit with its inputs at vcm and its outputs free in common mode, closed
* differentially by 1 MH for dc, gives the output common mode that the next unit's A input sees
xfree vcm vcm vcm vcm free_p free_n vtn vqn vcm ib_u2 vdd 0 tune_unit
lfree free_p free_n 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vx -$SPAN $SPAN $STEP
let di = i(vam_p) - i(vam_n)
wrdata unit_dc_input.dat di
destroy all
dc vy -$SPAN $SPAN $STEP
let di = i(vam_p) - i(vam_n)
wrdata unit_dc_output.dat di
destroy all

* the input sweep again with the A input at that common mode
op
let offset = 0.5*(v(free_p) + v(free_n)) - v(vcm)
let cm_offset_mv = offset*1e3
echo "cm_offset_mv = $&cm_offset_mv"
alter vshift dc = $&offset
destroy all
dc vx -$SPAN $SPAN $STEP
let di = i(vam_p) - i(vam_n)
wrdata unit_dc_shifted.dat di
.endc
.end
