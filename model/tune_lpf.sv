`timescale 1ns/1ps

module tune_lpf (
    input  logic tick,
    input  logic narrow,
    input  logic rst_n,
    input  real  ipd,
    input  real  preset,
    output real  vc
);
    import model_params::*;

    real step;
    real c1;
    real c2;
    real r[2];
    real leak[2];
    real leak_to;
    real v_c1;

    initial begin
        step = get("step") * 1e-9;
        c1 = get("lpf_c1");
        c2 = get("lpf_c2");
        r[0] = get("lpf_r_wide");
        r[1] = get("lpf_r_narrow");
        leak[0] = get("lpf_leak_wide");
        leak[1] = get("lpf_leak_narrow");
        leak_to = get("lpf_leak_to");
        vc = 0.0;
        v_c1 = 0.0;
    end

    // C2 on vc, R in series with C1 from vc to vss, leak on vc; backward Euler, because a
    // shorted R puts the R-C2 time constant near the step
    always @(posedge tick) begin
        real to_c1;
        real to_c2;
        real share;
        real vc_next;
        int gear;
        gear = narrow ? 1 : 0;
        if (!rst_n) begin
            vc <= preset;
            v_c1 <= preset;
        end else begin
            to_c1 = step / (c1 * r[gear]);
            to_c2 = step / (c2 * r[gear]);
            share = to_c1 / (1.0 + to_c1);
            vc_next = (vc + step / c2 * (ipd + leak[gear] * leak_to) + to_c2 * v_c1 / (1.0 + to_c1))
                    / (1.0 + to_c2 + step * leak[gear] / c2 - to_c2 * share);
            vc <= vc_next;
            v_c1 <= (v_c1 + to_c1 * vc_next) / (1.0 + to_c1);
        end
    end

endmodule
