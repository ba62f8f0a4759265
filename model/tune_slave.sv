`timescale 1ns/1ps

module tune_slave (
    input  logic tick,
    input  logic tick_late,
    input  real  in,
    input  real  vtn,
    input  real  vqn,
    output real  out
);
    import model_params::*;

    real s1;
    real minus_out;
    real seed;
    real b_ratio;

    // the slave's shorts are dummies, held open
    logic shorted = 0;

    initial begin
        seed = 0.0;
        b_ratio = get("unit_b_ratio");
    end

    assign minus_out = -out;

    // U3 takes -s2 on A and the input on B, U4 takes s1 on A and -s2 on its own B
    tune_unit u3 (.tick(tick), .shorted(shorted), .seed(seed), .b_ratio(b_ratio), .a(minus_out), .b(in),
                  .vtn(vtn), .vqn(vqn), .out(s1));
    tune_unit u4 (.tick(tick_late), .shorted(shorted), .seed(seed), .b_ratio(b_ratio), .a(s1), .b(minus_out),
                  .vtn(vtn), .vqn(vqn), .out(out));

endmodule
