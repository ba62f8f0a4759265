`timescale 1ns/1ps

module model_run;
    import model_params::*;

    logic clk_ref = 0;
    logic rst_n = 0;
    logic vco_clk;
    logic lock;
    real vc;
    real vtn;
    real vqn;
    real m1;

    brotune_model dut (.clk_ref(clk_ref), .rst_n(rst_n), .vco_clk(vco_clk), .lock(lock),
                       .vc(vc), .vtn(vtn), .vqn(vqn), .m1(m1));

    // reference clock from fref, first rising edge half a period in
    initial begin
        real half_ns;
        half_ns = 0.5e9 / get("fref");
        forever begin
            #(half_ns);
            clk_ref = ~clk_ref;
        end
    end

    initial begin
        #(get("release") * 1e9);
        rst_n = 1;
    end

    // slave channel on the tuning buses with a test tone at its input, on the master's step
    logic tick = 0;
    logic tick_late = 0;
    real tone;
    real out;
    real tone_hz;
    real tone_peak;

    initial begin
        real step_ns;
        step_ns = get("step");
        tone_hz = get_or("tone_hz", 0.0);
        tone_peak = 0.5 * get_or("tone_vpp", 0.0);
        tone = 0.0;
        #(step_ns);
        forever begin
            tick = 1;
            #(0.5 * step_ns);
            tick = 0;
            tick_late = 1;
            #(0.5 * step_ns);
            tick_late = 0;
        end
    end

    always @(posedge tick)
        tone <= tone_peak * $sin(2.0 * 3.141592653589793 * tone_hz * $realtime * 1e-9);

    tune_slave slave (.tick(tick), .tick_late(tick_late), .in(tone), .vtn(vtn), .vqn(vqn), .out(out));

    // trace for the tuner's measurement, and a full-rate record of the locked span
    string trace_path;
    string record_path;
    int trace;
    int record;

    initial begin
        real stop_ns;
        real trace_ns;
        real record_from_ns;
        real record_ns;
        real now_ns;
        stop_ns = get("stop") * 1e9;
        trace_ns = get("trace_step") * 1e9;
        record_from_ns = get("record_start") * 1e9;
        record_ns = get("step");
        if (!$value$plusargs("trace=%s", trace_path))
            $fatal(1, "model: no +trace=FILE on the command line");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "model: no +record=FILE on the command line");
        trace = $fopen(trace_path, "w");
        record = $fopen(record_path, "w");
        if (trace == 0 || record == 0)
            $fatal(1, "model: cannot write %s or %s", trace_path, record_path);
        $fwrite(trace, "time m1 lock vc vtn vqn qint\n");
        $fwrite(record, "time m1 out vtn\n");

        // samples fall a quarter step after the master's updates, between ticks
        #(0.25 * record_ns);
        forever begin
            now_ns = $realtime;
            if (now_ns >= stop_ns)
                break;
            if ($rtoi(now_ns / record_ns) % $rtoi(trace_ns / record_ns + 0.5) == 0)
                $fwrite(trace, "%.12e %.9e %0d %.9e %.9e %.9e %.9e\n", now_ns * 1e-9, m1, lock, vc, vtn, vqn,
                        dut.qint);
            if (now_ns >= record_from_ns)
                $fwrite(record, "%.12e %.9e %.9e %.9e\n", now_ns * 1e-9, m1, out, vtn);
            #(record_ns);
        end
        $fclose(trace);
        $fclose(record);
        $finish;
    end

endmodule
