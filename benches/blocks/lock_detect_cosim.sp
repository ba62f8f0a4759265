lock detector in d_cosim, lock at 5.02 MHz and loss of the vco

.include $ROOT/spice/lock_detect.spice

.param fref=5.0e6
.param fvco=5.02e6
.param vco_pulses=200

vvdd vdd 0 {vdd}

* reference clock, edges clear of the reset release
vref ref_src 0 PULSE(0 {vdd} 100n 1n 1n {0.5/fref-1n} {1/fref})
rref ref_src clk_ref 1k
cref clk_ref 0 20f

* vco clock, stops after vco_pulses periods
vvco vco_src 0 PULSE(0 {vdd} 37n 1n 1n {0.5/fvco-1n} {1/fvco} {vco_pulses})
rvco vco_src vco_clk 1k
cvco vco_clk 0 20f

* reset released at 3 us
vrst rst_src 0 PWL(0 0 3u 0 3.001u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 20f

xdut clk_ref vco_clk rst_n lock vdd 0 lock_detect
cload lock 0 20f

.control
set num_threads=1
tran 1n 75u
let vth = v(vdd)[0] / 2
meas tran lock_rise when v(lock)=vth rise=1
meas tran lock_fall when v(lock)=vth fall=1
meas tran vco_stop when v(vco_clk)=vth fall=last
let lock_rise_us = lock_rise * 1e6
let lock_fall_us = lock_fall * 1e6
let fall_after_stop_us = (lock_fall - vco_stop) * 1e6
print lock_rise_us lock_fall_us fall_after_stop_us
.endc

.end
