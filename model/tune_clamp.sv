`timescale 1ns/1ps

module tune_clamp (
    input  logic rst_n,
    output logic shorted,
    output real  vc_preset,
    output real  q_preset
);
    import model_params::*;

    initial begin
        vc_preset = get("clamp_vc_mid");
        q_preset = get("clamp_vtap");
    end

    assign shorted = !rst_n;

endmodule
