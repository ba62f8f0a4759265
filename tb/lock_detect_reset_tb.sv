`timescale 1ns/1ps

module lock_detect_reset_tb;

    localparam realtime REF_PERIOD = 200.0;
    localparam realtime VCO_PERIOD = 200.0 * 64 / 65;
    localparam int WINDOW = 64;

    // inputs start unknown, as at power-up
    logic clk_ref;
    logic vco_clk;
    logic rst_n;
    wire  lock;

    lock_detect dut (.clk_ref, .vco_clk, .rst_n, .lock);

    bit vco_running = 1'b0;
    bit lock_unknown = 1'b0;
    int checks = 0;

    task automatic check_known(input string when);
        checks++;
        if ($isunknown(lock)) begin
            if (!lock_unknown)
                $display("FAIL lock is %b %s", lock, when);
            lock_unknown = 1'b1;
        end
    endtask

    task automatic run_checked(input int cycles, input string when);
        repeat (cycles) begin
            @(negedge clk_ref);
            check_known(when);
        end
    endtask

    // clocks
    initial begin
        #37;
        clk_ref = 1'b0;
        forever #(REF_PERIOD / 2) clk_ref = ~clk_ref;
    end

    initial begin
        #53;
        vco_clk = 1'b0;
        forever begin
            #(VCO_PERIOD / 2);
            vco_clk = vco_running ? ~vco_clk : 1'b0;
        end
    end

    initial begin
        // reset asserted while both clocks are still unknown
        #20;
        rst_n = 1'b0;
        #1 check_known("1 ns after rst_n fell, clocks unknown");

        // clocks running in reset
        vco_running = 1'b1;
        run_checked(10, "in reset");

        // release with both clocks running, for three windows
        #13 rst_n = 1'b1;
        run_checked(8 + 3 * WINDOW, "after release");

        // second reset, released with vco_clk stopped
        #29 rst_n = 1'b0;
        #1 check_known("1 ns after the second reset");
        vco_running = 1'b0;
        run_checked(5, "in the second reset");
        #17 rst_n = 1'b1;
        run_checked(8 + 2 * WINDOW, "after release with vco_clk stopped");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", lock_unknown);
        if (lock_unknown)
            $display("RESET FAIL");
        else
            $display("RESET PASS");
        $finish;
    end

endmodule
