`timescale 1ns/1ps

module tune_unit (
    input  logic tick,
    input  logic shorted,
    input  real  seed,
    input  real  b_ratio,
    input  real  a,
    input  real  b,
    input  real  vtn,
    input  real  vqn,
    output real  out
);
    import model_params::*;

    real step;
    real c_total;
    real cm_gain;
    real k3;
    real q3;
    real knee_width;
    bit  was_shorted;
    Curve fu;
    Curve lag0;
    Curve lag_slope;
    Curve knee;

    initial begin
        step = get("step") * 1e-9;
        c_total = get("unit_c_total");
        cm_gain = get("unit_cm_gain");
        k3 = get("unit_k3");
        q3 = get("unit_q3");
        knee_width = get("unit_knee_width");
        fu = new("unit_fu");
        lag0 = new("unit_lag0");
        lag_slope = new("unit_lag_slope");
        knee = new("unit_knee");
        out = 0.0;
        was_shorted = 1;
    end

    // input pair with its cubic compression
    function automatic real pair(real x);
        return x + k3 * x**3;
    endfunction

    // excess phase at f_u in degrees, lag positive: a lead at vqn = 0 that the Q pair
    // turns into a lag once vqn passes the knee
    function automatic real lag_deg(real vtn_now, real vqn_now);
        return lag0.at(vtn_now)
             + lag_slope.at(vtn_now) * knee_width * softplus((vqn_now - knee.at(vtn_now)) / knee_width);
    endfunction

    always @(posedge tick) begin
        real g_a;
        real g_q;
        real current;
        g_a = 2.0 * 3.141592653589793 * fu.at(vtn) * c_total * cm_gain;
        g_q = g_a * $tan(lag_deg(vtn, vqn) * 3.141592653589793 / 180.0);
        current = g_a * pair(a) + b_ratio * g_a * pair(b) + g_q * out + q3 * out**3;
        if (shorted)
            out <= 0.0;
        else if (was_shorted)
            out <= seed;
        else
            out <= out + step / c_total * current;
        was_shorted <= shorted;
    end

endmodule
