tune_lpf impedance at vc in both gears, with every other load on vc
.include @header@
.include @netlist@
.param narrow=0

* supply and host bias
vsupply vdd 0 @vdd@
ibias vdd ibias 10u
xbias ibias vcm vc_mid vtap ib_u1 ib_u2 ib_u3 ib_u4 ib_pd ib_vi ib_comp ib_clamp vdd 0 tune_bias

* vc held at the corner's locked value through 1 GH, so the filter alone sets the ac
vhold hold 0 @vc@
lhold hold vc 1g
iz 0 vc dc 0 ac 1

* the filter, its gear from lock
vnarrow narrow 0 {narrow*@vdd@}
xlpf vc rc1 narrow vdd 0 rst_n tune_lpf

* the rest of vc: V/I input, clamp out of reset, phase detector output with the clock at
* rest and its inputs at vcm, wiring
xvi vc vc_mid vtn itq ib_vi vdd 0 tune_vi
cw_vtn vtn 0 150f
vitq itq 0 0.5
vrst rst_n 0 @vdd@
xclamp rst_n vc vc qint vc_mid vtap ib_clamp vdd 0 tune_clamp
cqint qint 0 52p
rqint qint vtap 1meg
vref clk_ref 0 0
xclk clk_ref clk clkb vdd 0 tune_clkbuf
xpd vcm vcm clkb clk narrow vc ib_pd vdd 0 rst_n tune_pd
cw_vc vc 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let z_re = real(v(vc))
let z_im = imag(v(vc))
wrdata lpf_ac_wide.dat z_re z_im
destroy all
alterparam narrow=1
reset
ac dec 20 1k 100meg
let z_re = real(v(vc))
let z_im = imag(v(vc))
wrdata lpf_ac_narrow.dat z_re z_im
.endc
.end
