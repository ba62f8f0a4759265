`timescale 1ns/1ps

module lock_detect (
    input  logic clk_ref,
    input  logic vco_clk,
    input  logic rst_n,
    output logic lock
);

    // the count wraps at 256, so only a vco near five times the reference aliases into the window;
    // a wrap at 128 would let a vco at three times the reference (191 to 193 counts) pass as 63 to 65
    localparam int COUNT_BITS = 8;
    localparam int WINDOW_BITS = 6;
    localparam logic [COUNT_BITS-1:0] COUNT_LOW = 8'd63;
    localparam logic [COUNT_BITS-1:0] COUNT_HIGH = 8'd65;

    // the first window after reset is 8 cycles long, so it only sets the starting count (its own count is refused)
    localparam logic [WINDOW_BITS-1:0] WINDOW_START = 6'd56;

    function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
        gray_to_binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--)
            gray_to_binary[i] = gray_to_binary[i+1] ^ gray[i];
    endfunction

    function automatic logic [COUNT_BITS-1:0] binary_to_gray(input logic [COUNT_BITS-1:0] binary);
        binary_to_gray = binary ^ (binary >> 1);
    endfunction

    // reset synchronisers
    logic [1:0] vco_reset_sync;
    logic [1:0] ref_reset_sync;
    logic       vco_rst_n;
    logic       ref_rst_n;

    always_ff @(posedge vco_clk or negedge rst_n)
        if (!rst_n)
            vco_reset_sync <= 2'b00;
        else
            vco_reset_sync <= {vco_reset_sync[0], 1'b1};

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            ref_reset_sync <= 2'b00;
        else
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign vco_rst_n = vco_reset_sync[1];
    assign ref_rst_n = ref_reset_sync[1];

    // free-running gray counter, vco domain
    logic [COUNT_BITS-1:0] vco_gray;

    always_ff @(posedge vco_clk or negedge vco_rst_n)
        if (!vco_rst_n)
            vco_gray <= '0;
        else
            vco_gray <= binary_to_gray(gray_to_binary(vco_gray) + 1'b1);

    // count crossing, reference domain
    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sync;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= vco_gray;
            gray_sync <= gray_meta;
        end

    // window and judgement
    logic [WINDOW_BITS-1:0] window;
    logic [COUNT_BITS-1:0]  count_last;
    logic [COUNT_BITS-1:0]  count_now;
    logic [COUNT_BITS-1:0]  count_delta;
    logic                   window_end;
    logic                   window_good;
    logic                   last_good;

    assign count_now = gray_to_binary(gray_sync);
    assign count_delta = count_now - count_last;
    assign window_end = (window == '1);
    assign window_good = (count_delta >= COUNT_LOW) && (count_delta <= COUNT_HIGH);

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            window <= WINDOW_START;
            count_last <= '0;
            last_good <= 1'b0;
            lock <= 1'b0;
        end else begin
            window <= window + 1'b1;
            if (window_end) begin
                count_last <= count_now;
                last_good <= window_good;
                lock <= window_good && last_good;
            end
        end

endmodule
