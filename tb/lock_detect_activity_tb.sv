`timescale 1ns/1ps

module lock_detect_activity_tb;

    localparam realtime REF_PERIOD = 200.0;
    localparam realtime VCO_PERIOD = 200.0;
    localparam int WINDOW = 64;

    logic clk_ref = 1'b0;
    logic vco_clk = 1'b0;
    logic rst_n = 1'b0;
    wire  lock;

    lock_detect dut (.clk_ref, .vco_clk, .rst_n, .lock);

    // vco edges 73 ns off the reference edges
    initial forever #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    initial begin
        #73;
        forever #(VCO_PERIOD / 2) vco_clk = ~vco_clk;
    end

    // the dump starts once lock has risen and covers four windows
    initial begin
        #1013 rst_n = 1'b1;
        repeat (2 + 8 + 3 * WINDOW) @(posedge clk_ref);
        if (lock !== 1'b1) begin
            $display("lock is %b before the dump", lock);
            $finish;
        end
        @(negedge clk_ref);
        $dumpfile("lock_detect_activity.vcd");
        $dumpvars(0, dut);
        repeat (4 * WINDOW) @(negedge clk_ref);
        $dumpoff;
        $display("dumped %0d reference cycles from %0t", 4 * WINDOW, $time - 4 * WINDOW * REF_PERIOD);
        $finish;
    end

endmodule
