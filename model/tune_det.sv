`timescale 1ns/1ps

module tune_det #(
    parameter string SIDE = "osc"
) (
    input  logic tick,
    input  real  v,
    output real  idet
);
    import model_params::*;

    real rest;
    real kappa;

    initial begin
        rest = get({"det_", SIDE, "_rest"});
        kappa = get("det_kappa");
        idet = rest;
    end

    always @(posedge tick)
        idet <= rest + kappa * v * v;

endmodule
