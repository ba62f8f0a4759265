`timescale 1ns/1ps

module tune_comp (
    input  logic tick,
    input  real  m1,
    output logic vco_clk
);
    import model_params::*;

    real hysteresis;

    initial begin
        hysteresis = get("comp_hysteresis");
        vco_clk = 0;
    end

    always @(posedge tick)
        if (m1 > 0.5 * hysteresis)
            vco_clk <= 1;
        else if (m1 < -0.5 * hysteresis)
            vco_clk <= 0;

endmodule
