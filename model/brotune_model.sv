`timescale 1ns/1ps

module brotune_model (
    input  logic clk_ref,
    input  logic rst_n,
    output logic vco_clk,
    output logic lock,
    output real  vc,
    output real  vtn,
    output real  vqn,
    output real  m1
);
    import model_params::*;

    // U2 and every other block step half a step after U1, so that the two integrators
    // are updated in turn and the oscillator neither grows nor decays by the method
    logic tick = 0;
    logic tick_late = 0;

    initial begin
        real step_ns;
        step_ns = get("step");
        #(step_ns);
        forever begin
            tick = 1;
            #(0.5 * step_ns);
            tick = 0;
            tick_late = 1;
            #(0.5 * step_ns);
            tick_late = 0;
        end
    end

    real m2;
    real minus_m2;
    real zero;
    real seed;
    real b_ratio;
    real square;
    real square_level;
    real ipd;
    real iosc;
    real iref;
    real qint;
    real vc_preset;
    real q_preset;
    logic shorted;

    initial begin
        zero = 0.0;
        seed = get("unit_seed");
        b_ratio = get("unit_b_ratio");
        square_level = 0.5 * get("det_square_vpp");
    end

    assign minus_m2 = -m2;
    assign square = clk_ref ? square_level : -square_level;

    // master: U1 takes -m2 on A, U2 takes m1 on A, B inputs at vcm
    tune_unit u1 (.tick(tick), .shorted(shorted), .seed(seed), .b_ratio(b_ratio), .a(minus_m2), .b(zero),
                  .vtn(vtn), .vqn(vqn), .out(m1));
    tune_unit u2 (.tick(tick_late), .shorted(shorted), .seed(zero), .b_ratio(b_ratio), .a(m1), .b(zero),
                  .vtn(vtn), .vqn(vqn), .out(m2));

    // frequency loop
    tune_pd pd (.tick(tick_late), .clk_ref(clk_ref), .narrow(lock), .rst_n(rst_n), .m1(m1), .ipd(ipd));
    tune_lpf lpf (.tick(tick_late), .narrow(lock), .rst_n(rst_n), .ipd(ipd), .preset(vc_preset), .vc(vc));
    tune_vi vi (.tick(tick_late), .vc(vc), .vtn(vtn));

    // amplitude loop
    tune_det #(.SIDE("osc")) det_osc (.tick(tick_late), .v(m1), .idet(iosc));
    tune_det #(.SIDE("ref")) det_ref (.tick(tick_late), .v(square), .idet(iref));
    tune_qamp qamp (.tick(tick_late), .rst_n(rst_n), .iosc(iosc), .iref(iref), .m1(m1), .square(square),
                    .vc(vc), .preset(q_preset), .qint(qint), .vqn(vqn));

    // reset and lock
    tune_clamp clamp (.rst_n(rst_n), .shorted(shorted), .vc_preset(vc_preset), .q_preset(q_preset));
    tune_comp comp (.tick(tick_late), .m1(m1), .vco_clk(vco_clk));
    lock_detect detector (.clk_ref(clk_ref), .vco_clk(vco_clk), .rst_n(rst_n), .lock(lock));

endmodule
