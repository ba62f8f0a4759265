`timescale 1ns/1ps

module tune_pd (
    input  logic tick,
    input  logic clk_ref,
    input  logic narrow,
    input  logic rst_n,
    input  real  m1,
    output real  ipd
);
    import model_params::*;

    real step;
    real linear;
    real gain[2];
    real offset[2];
    real tau_first[2];
    real tau_second[2];
    real stage;
    real high_ns;
    realtime mark;
    logic level;

    initial begin
        step = get("step") * 1e-9;
        linear = get("pd_linear");
        gain[0] = get("pd_gain_wide");
        gain[1] = get("pd_gain_narrow");
        offset[0] = get("pd_offset_wide");
        offset[1] = get("pd_offset_narrow");
        tau_first[0] = get("pd_tau1_wide");
        tau_first[1] = get("pd_tau1_narrow");
        tau_second[0] = get("pd_tau2_wide");
        tau_second[1] = get("pd_tau2_narrow");
        stage = 0.0;
        ipd = 0.0;
        high_ns = 0.0;
        mark = 0;
        level = 0;
    end

    // time the clock spent high inside each step, so that its edges need not fall on the grid
    always @(clk_ref) begin
        if (level)
            high_ns += $realtime - mark;
        mark = $realtime;
        level = clk_ref;
    end

    always @(posedge tick) begin
        real sign;
        real target;
        int gear;
        if (level)
            high_ns += $realtime - mark;
        mark = $realtime;
        sign = 2.0 * high_ns / (step * 1e9) - 1.0;
        high_ns = 0.0;

        // the lower pair is linear over its range and limits beyond it
        gear = narrow ? 1 : 0;
        target = rst_n ? -gain[gear] * limit(m1, -linear, linear) * sign + offset[gear] : 0.0;
        stage <= lag(stage, target, step, tau_first[gear]);
        ipd <= lag(ipd, stage, step, tau_second[gear]);
    end

endmodule
