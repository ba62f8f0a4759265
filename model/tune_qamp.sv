`timescale 1ns/1ps

module tune_qamp (
    input  logic tick,
    input  logic rst_n,
    input  real  iosc,
    input  real  iref,
    input  real  m1,
    input  real  square,
    input  real  vc,
    input  real  preset,
    output real  qint,
    output real  vqn
);
    import model_params::*;

    real step;
    real c_int;
    real r_zero;
    real leak;
    real gain;
    real tau_first;
    real tau_second;
    real vqn_top;
    real fast_ratio;
    real fast_sink;
    real fast_tau;
    real held;
    real stage;
    real mean_square;
    real square_mean;
    Curve vqn_preset;

    initial begin
        step = get("step") * 1e-9;
        c_int = get("qamp_c");
        r_zero = get("qamp_r");
        leak = get("qamp_leak");
        gain = get("qamp_gain");
        tau_first = get("qamp_tau1");
        tau_second = get("qamp_tau2");
        vqn_top = get("qamp_vqn_top");
        fast_ratio = get("qamp_fast_ratio");
        fast_sink = get("qamp_fast_sink");
        fast_tau = get("qamp_fast_tau");
        vqn_preset = new("qamp_vqn_preset");
        held = 0.0;
        stage = 0.0;
        qint = 0.0;
        vqn = 0.0;
        mean_square = 0.0;
        square_mean = 0.0;
    end

    always @(posedge tick) begin
        real error;
        real sink;
        real held_next;
        real target;
        bit tripped;

        // fast path: past fast_ratio times the reference's mean square it pulls vqn low and
        // sinks a fixed current from the integrator, and below it nothing happens
        mean_square = lag(mean_square, m1 * m1, step, fast_tau);
        square_mean = lag(square_mean, square * square, step, fast_tau);
        tripped = rst_n && mean_square > fast_ratio * square_mean;
        sink = tripped ? (gain > 0 ? fast_sink : -fast_sink) : 0.0;

        // PI on the detector difference: integrating capacitance with its leak, zero resistor
        error = iosc - iref;
        if (!rst_n) begin
            held_next = preset;
            mean_square = 0.0;
        end else
            held_next = (held + step / c_int * (-error - sink + leak * preset))
                      / (1.0 + step * leak / c_int);
        held <= held_next;
        qint <= held_next - r_zero * error;

        // steering pair and vqn diode, linear about the preset, behind the ripple filter
        target = tripped ? 0.0 : limit(vqn_preset.at(vc) + gain * (held_next - r_zero * error - preset), 0.0, vqn_top);
        if (!rst_n) begin
            stage <= target;
            vqn <= target;
        end else begin
            stage <= lag(stage, target, step, tau_first);
            vqn <= lag(vqn, stage, step, tau_second);
        end
    end

endmodule
