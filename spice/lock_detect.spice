* lock detector, rtl/lock_detect.sv run by icarus as xspice d_cosim
* $ROOT stands for the project root, which signoff and the slave bench fill in; the image
* comes from make cosim.
* {vdd} comes from the deck's .param vdd.

.subckt lock_detect clk_ref vco_clk rst_n lock vdd vss

* input bridges
* in_low equals in_high on purpose. A band between them reads as x, and 0-x-1 is two
* posedges in verilog, so every vco edge would be counted twice.
ain [%vd(clk_ref vss) %vd(vco_clk vss) %vd(rst_n vss)] [clk_ref_d vco_clk_d rst_n_d] lock_detect_in
.model lock_detect_in adc_bridge in_low=0.85 in_high=0.85

* logic
alogic [clk_ref_d vco_clk_d rst_n_d] [lock_d] lock_detect_vvp
.model lock_detect_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/lock_detect.vvp"]

* output bridge
aout [lock_d] [%vd(lock vss)] lock_detect_out
.model lock_detect_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.ends lock_detect
