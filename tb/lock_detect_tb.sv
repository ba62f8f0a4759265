`timescale 1ps/1ps

module lock_detect_tb;

    localparam longint WINDOW = 64;
    localparam longint FIRST_WINDOW = 8;
    localparam longint SYNC_STAGES = 2;
    localparam longint COUNT_LOW = 63;
    localparam longint COUNT_HIGH = 65;

    // reference edges after release at which the first window and the first two full windows close
    localparam longint FIRST_END = SYNC_STAGES + FIRST_WINDOW;
    localparam longint LOCK_EDGE = FIRST_END + 2 * WINDOW;

    // reference periods in ps, multiples of 8 so that every reference edge falls on a multiple of 4 ps
    localparam longint REF_4M5 = 222224;
    localparam longint REF_5M0 = 200000;
    localparam longint REF_5M5 = 181816;

    // longer than any vco period in the bench, so a stopped source has no edge left pending
    localparam longint VCO_IDLE = 1_000_000;

    localparam longint BENCH_LIMIT = 64'd100_000_000_000;

    logic clk_ref = 1'b0;
    logic vco_clk = 1'b0;
    logic rst_n = 1'b0;
    logic lock;

    lock_detect dut (.clk_ref, .vco_clk, .rst_n, .lock);

    int    failures = 0;
    string case_name = "start";

    // reference clock
    longint ref_period = REF_5M0;

    initial forever begin
        #(ref_period / 2) clk_ref = 1'b1;
        #(ref_period / 2) clk_ref = 1'b0;
    end

    // vco clock with an exact count per window
    // Rising edge k lies at origin + 4 * floor(k * span / (4 * edges)) + 2 ps. The pattern repeats
    // after span with exactly edges rising edges in it, so every interval of length span holds
    // exactly that many, whatever its phase. A span of one window gives an exact count in each
    // window, and a span of two windows gives counts of floor and ceiling of edges / 2 in turn.
    // Rising edges fall 2 ps off the 4 ps grid of the reference edges, so no edge pair coincides.
    bit     vco_on = 1'b0;
    longint vco_origin;
    longint vco_quarter_span;
    longint vco_edges;
    longint vco_index;

    initial forever begin
        longint rise;
        wait (vco_on);
        rise = vco_origin + 4 * ((vco_index * vco_quarter_span) / vco_edges) + 2;
        if (rise < $time) begin
            failures++;
            $display("FAIL %s: vco source behind its schedule at %0t", case_name, $time);
            vco_on = 1'b0;
        end else begin
            #(rise - $time);
            if (vco_on) begin
                vco_clk = 1'b1;
                vco_index++;
                #(2 * (vco_quarter_span / vco_edges));
                vco_clk = 1'b0;
            end
        end
    end

    // scoreboard
    // The detector samples the vco count through two reference flops, so the window that closes
    // at reference edge n holds the vco edges between reference edges n - 66 and n - 2. The
    // scoreboard counts them from outside and predicts lock after every reference edge; it judges
    // any vco_clk, including one whose count per window is not fixed.
    longint vco_seen;
    longint ref_edges;
    longint count_one_back;
    longint count_two_back;
    longint window_start;
    bit     last_good;
    bit     expected_lock;
    int     mismatches;

    always @(posedge vco_clk or negedge rst_n)
        if (!rst_n)
            vco_seen = 0;
        else
            vco_seen++;

    always @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            ref_edges = 0;
            last_good = 1'b0;
            expected_lock = 1'b0;
            count_one_back = 0;
            count_two_back = 0;
        end else begin
            longint count;
            bit     good;
            ref_edges++;
            if (ref_edges >= FIRST_END && (ref_edges - FIRST_END) % WINDOW == 0) begin
                count = count_two_back - window_start;
                good = ref_edges > FIRST_END && count >= COUNT_LOW && count <= COUNT_HIGH;
                expected_lock = good && last_good;
                last_good = good;
                window_start = count_two_back;
            end
            count_two_back = count_one_back;
            count_one_back = vco_seen;
        end

    always @(negedge clk_ref)
        if (lock !== expected_lock)
            mismatches++;

    // helpers
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", case_name, message);
        end
    endtask

    task automatic start_vco(input longint span, input longint edges, input longint phase);
        vco_on = 1'b0;
        #(VCO_IDLE);
        vco_quarter_span = span / 4;
        vco_edges = edges;
        vco_index = 0;
        vco_origin = ($time / 4 + 1 + phase) * 4;
        vco_on = 1'b1;
    endtask

    task automatic stop_vco();
        vco_on = 1'b0;
    endtask

    // release lands 1 ps off the grid of both clocks
    task automatic release_reset();
        @(negedge clk_ref);
        #1001;
        rst_n = 1'b1;
    endtask

    // a case starts from reset with the given clocks; edges per span of windows
    task automatic begin_case(input string name, input longint reference, input longint edges,
                              input longint windows, input longint phase);
        case_name = name;
        rst_n = 1'b0;
        ref_period = reference;
        start_vco(windows * WINDOW * reference, edges, phase);
        repeat (3) @(posedge clk_ref);
        mismatches = 0;
        release_reset();
    endtask

    task automatic end_case();
        check(mismatches == 0, $sformatf("lock differed from the scoreboard at %0d reference edges", mismatches));
    endtask

    // lock sampled at each reference negedge until edge last; the first edge with lock high,
    // and the first edge after that with lock low
    task automatic observe(input longint last, output longint rise_edge, output longint fall_edge);
        rise_edge = 0;
        fall_edge = 0;
        while (ref_edges < last) begin
            @(negedge clk_ref);
            if (lock && rise_edge == 0)
                rise_edge = ref_edges;
            if (!lock && rise_edge != 0 && fall_edge == 0)
                fall_edge = ref_edges;
        end
    endtask

    task automatic wait_edge(input longint edge_number);
        while (ref_edges < edge_number)
            @(negedge clk_ref);
    endtask

    function automatic string describe(input longint rise_edge, input longint fall_edge);
        if (rise_edge == 0)
            return "lock stayed low";
        if (fall_edge == 0)
            return $sformatf("lock rose at reference edge %0d", rise_edge);
        return $sformatf("lock rose at reference edge %0d and fell at %0d", rise_edge, fall_edge);
    endfunction

    // count cases
    // edges per span of windows; lock must rise exactly after two full windows or never
    task automatic count_case(input string name, input longint reference, input longint edges,
                              input longint windows, input longint phase);
        longint rise_edge, fall_edge;
        bit  accepted;
        longint low = edges / windows;
        longint high = (edges + windows - 1) / windows;
        begin_case(name, reference, edges, windows, phase);
        observe(LOCK_EDGE + 4 * WINDOW, rise_edge, fall_edge);
        accepted = low >= COUNT_LOW && high <= COUNT_HIGH;
        $display("case %s: %s", name, describe(rise_edge, fall_edge));
        if (accepted)
            check(rise_edge == LOCK_EDGE && fall_edge == 0,
                  $sformatf("expected lock from reference edge %0d on, %s", LOCK_EDGE, describe(rise_edge, fall_edge)));
        else
            check(rise_edge == 0, $sformatf("expected no lock, %s", describe(rise_edge, fall_edge)));
        end_case();
    endtask

    // lock after the 8-cycle window and exactly two full windows; the window closing at edge
    // FIRST_END + WINDOW is the first full one and must not give lock on its own
    task automatic first_window_case(input string name, input bit silent_at_release);
        longint rise_edge, fall_edge;
        if (silent_at_release) begin
            case_name = name;
            rst_n = 1'b0;
            ref_period = REF_5M0;
            stop_vco();
            #(VCO_IDLE);
            mismatches = 0;
            release_reset();
            start_vco(WINDOW * REF_5M0, WINDOW, 0);
        end else
            begin_case(name, REF_5M0, WINDOW, 1, 5);
        observe(LOCK_EDGE + WINDOW, rise_edge, fall_edge);
        $display("case %s: %s", name, describe(rise_edge, fall_edge));
        check(rise_edge != FIRST_END + WINDOW, "lock rose after one full window, so the 8-cycle window counted");
        check(rise_edge == LOCK_EDGE, $sformatf("expected lock at reference edge %0d, %s", LOCK_EDGE,
                                                describe(rise_edge, fall_edge)));
        end_case();
    endtask

    // vco_clk stops at reference edge offset past the close of a locked window
    task automatic stop_case(input longint offset);
        longint stop_edge, rise_edge, fall_edge, lost;
        begin_case($sformatf("vco stop %0d edges into a window", offset), REF_5M0, WINDOW, 1, 11);
        observe(LOCK_EDGE + WINDOW, rise_edge, fall_edge);
        check(rise_edge == LOCK_EDGE, $sformatf("no lock before the stop, %s", describe(rise_edge, fall_edge)));
        wait_edge(LOCK_EDGE + WINDOW + offset);
        stop_edge = ref_edges;
        stop_vco();
        lost = 0;
        while (ref_edges < stop_edge + 3 * WINDOW && lost == 0) begin
            @(negedge clk_ref);
            if (!lock)
                lost = ref_edges;
        end
        $display("case %s: lock fell %0d reference cycles after vco_clk stopped", case_name, lost - stop_edge);
        check(lost != 0 && lost - stop_edge <= 2 * WINDOW,
              $sformatf("lock did not fall within two windows (%0d cycles)", 2 * WINDOW));

        // lock returns once vco_clk runs again
        start_vco(WINDOW * REF_5M0, WINDOW, 3);
        observe(ref_edges + 4 * WINDOW, rise_edge, fall_edge);
        check(rise_edge != 0 && fall_edge == 0, $sformatf("after vco_clk resumed, %s", describe(rise_edge, fall_edge)));
        end_case();
    endtask

    // rst_n pulled low while locked, for pulse ps, at offset ps past a reference negedge
    task automatic reset_case(input string name, input longint pulse, input longint offset);
        longint rise_edge, fall_edge;
        begin_case(name, REF_5M0, WINDOW, 1, 7);
        observe(LOCK_EDGE + WINDOW + 20, rise_edge, fall_edge);
        check(rise_edge == LOCK_EDGE && fall_edge == 0, $sformatf("no lock before the reset, %s",
                                                                  describe(rise_edge, fall_edge)));
        #(offset);
        rst_n = 1'b0;
        #1;
        check(lock === 1'b0, "lock still high 1 ps after rst_n fell");
        #(pulse - 1);
        check(lock === 1'b0, "lock high during reset");
        rst_n = 1'b1;
        observe(LOCK_EDGE + 2 * WINDOW, rise_edge, fall_edge);
        $display("case %s: after release %s", name, describe(rise_edge, fall_edge));
        check(rise_edge == LOCK_EDGE && fall_edge == 0,
              $sformatf("expected lock at reference edge %0d after release, %s", LOCK_EDGE, describe(rise_edge, fall_edge)));
        end_case();
    endtask

    // sequence
    longint sweep_counts[] = '{21, 24, 32, 40, 48, 56, 60, 61, 62, 63, 64, 65, 66, 67, 68, 72, 80, 96, 112,
                               128, 144, 160, 176, 188, 190, 191, 192, 193, 200};
    longint references[] = '{REF_4M5, REF_5M0, REF_5M5};
    longint stop_offsets[] = '{0, 1, 2, 3, 31, 60, 61, 62, 63};

    initial begin
        // acceptance at 64 +- 1 and refusal at +- 2, from several phases
        for (int phase = 0; phase < 3; phase++)
            for (longint count = 62; count <= 66; count++)
                count_case($sformatf("count %0d phase %0d", count, phase), REF_5M0, count, 1, phase * 9973);

        // half counts alternate between the two neighbours
        for (longint edges = 123; edges <= 133; edges += 2)
            count_case($sformatf("count %0d/2", edges), REF_5M0, edges, 2, 17);

        first_window_case("first window", 1'b0);
        first_window_case("first window, vco starting after release", 1'b1);

        foreach (stop_offsets[i])
            stop_case(stop_offsets[i]);

        reset_case("reset held for 3 reference cycles", 3 * REF_5M0, 1001);
        reset_case("reset pulse of 50 ns", 50_000, 37_003);

        // ratio sweep over the tuning range, at both ends of the reference range
        foreach (references[r])
            foreach (sweep_counts[c])
                count_case($sformatf("ratio %0d/64 at %.2f MHz", sweep_counts[c], 1e6 / references[r]),
                           references[r], sweep_counts[c], 1, c * 7919 % 5000);

        // Cases driven by brotune_model go here. Such a case stops the exact source, copies the
        // model's comparator output onto vco_clk, and is judged by the scoreboard, which needs no
        // fixed count per window.

        close_bench();
    end

    task automatic close_bench();
        stop_vco();
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    endtask

    initial begin
        #(BENCH_LIMIT);
        failures++;
        $display("FAIL %s: the bench did not finish within 100 ms of simulated time", case_name);
        close_bench();
    end

endmodule
