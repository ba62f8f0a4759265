`timescale 1ns/1ps

module tune_vi (
    input  logic tick,
    input  real  vc,
    output real  vtn
);
    import model_params::*;

    real step;
    real tau_first;
    real tau_second;
    real stage;
    bit  started;
    Curve transfer;

    initial begin
        step = get("step") * 1e-9;
        tau_first = get("vi_tau1");
        tau_second = get("vi_tau2");
        transfer = new("vi_vtn");
        started = 0;
        stage = 0.0;
        vtn = 0.0;
    end

    // static vtn(vc) behind the mirrors' and the vtn bus's two poles
    always @(posedge tick) begin
        real target;
        target = transfer.at(vc);
        if (!started) begin
            stage <= target;
            vtn <= target;
            started <= 1;
        end else begin
            stage <= lag(stage, target, step, tau_first);
            vtn <= lag(vtn, stage, step, tau_second);
        end
    end

endmodule
