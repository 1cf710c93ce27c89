// Self-checking testbench of freq_counter, SQA from the model's code curve
`timescale 1ns / 1ps

module freq_counter_tb;

    localparam int WIDTH = 10;
    localparam int PERIODS = 64;
    localparam int FULL = (1 << WIDTH) - 1;
    localparam real CLK_PERIOD = 100.0;
    localparam int MAX_RISES = 4096;

    // pins
    logic clk = 1'b0;
    logic en;
    logic tm;
    logic sqa = 1'b0;
    logic [WIDTH-1:0] win_lo = '0;
    logic [WIDTH-1:0] win_hi = '1;
    logic gclk;
    logic [WIDTH-1:0] count;
    logic done, below, above;

    // clock_gate is a plain AND of CLK, EN and TM, so GCLK can start on a short pulse
    assign gclk = clk & en & tm;

    freq_counter dut (
        .clk(gclk), .rst_n(en), .tm(tm), .sqa(sqa),
        .win_lo(win_lo), .win_hi(win_hi),
        .count(count), .done(done), .below(below), .above(above)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // SQA with seeded period jitter
    integer seed = 1;
    real sqa_period = 500.0;
    real jitter = 0.005;
    real rise_time [0:MAX_RISES-1];
    integer rises = 0;

    initial begin : source
        real period;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("jitter=%f", jitter)) jitter = 0.005;
        #(37.3);
        forever begin
            period = sqa_period * (1.0 + jitter * $dist_normal(seed, 0, 1000) / 1000.0);
            sqa = 1'b1;
            if (rises < MAX_RISES) rise_time[rises] = $realtime;
            rises = rises + 1;
            #(period / 2) sqa = 1'b0;
            #(period / 2);
        end
    end

    // the CLK edge that raised DONE, also behind the cells' delays in a gate netlist
    real clk_edge_time = 0.0;
    real done_time = 0.0;
    always @(posedge clk) clk_edge_time = $realtime;
    always @(posedge done) done_time = clk_edge_time;

    // bookkeeping
    integer checks = 0;
    integer failures = 0;
    string label = "";

    task automatic check(input bit good, input string what);
        checks = checks + 1;
        if (!good) begin
            failures = failures + 1;
            $display("FAIL %s: %s (count %0d done %b below %b above %b at %0.1f ns)",
                     label, what, count, done, below, above, $realtime);
        end
    endtask

    task automatic check_cleared(input string what);
        check(count == 0 && done == 1'b0 && below == 1'b0 && above == 1'b0, what);
    endtask

    function automatic int clamp(input int value);
        return value < 0 ? 0 : (value > FULL ? FULL : value);
    endfunction

    // longest wait for DONE: a start edge, PERIODS periods and the synchroniser
    function automatic int timeout_cycles();
        return int'((PERIODS + 3) * sqa_period * (1.0 + 10.0 * jitter) / CLK_PERIOD) + 10;
    endfunction

    task automatic start();
        @(negedge clk);
        tm = 1'b1;
        en = 1'b1;
    endtask

    task automatic wait_done(output bit seen);
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < timeout_cycles()) begin
            @(posedge clk);
            #1;
            cycles = cycles + 1;
        end
        seen = done === 1'b1;
    endtask

    // The end edge is the last SQA rise two to three CLK periods ahead of DONE,
    // because SQA passes two flops before the edge is seen and DONE is a third.
    function automatic real window_counts();
        int last;
        last = -1;
        for (int i = 0; i < rises && i < MAX_RISES; i++)
            if (rise_time[i] <= done_time - 2.0 * CLK_PERIOD + 0.001) last = i;
        if (last < PERIODS) return -1.0;
        if (rise_time[last] < done_time - 3.0 * CLK_PERIOD - 0.001) return -1.0;
        return (rise_time[last] - rise_time[last - PERIODS]) / CLK_PERIOD;
    endfunction

    // one measurement from a clear by TM, judged against the window pins
    task automatic measure(input int low, input int high);
        bit seen;
        real expected;
        real spread;
        logic [WIDTH-1:0] held;

        tm = 1'b0;
        win_lo = WIDTH'(clamp(low));
        win_hi = WIDTH'(clamp(high));
        #(3 * CLK_PERIOD);
        check_cleared("outputs not cleared by TM low");

        rises = 0;
        start();
        wait_done(seen);
        check(seen, "DONE never rose");
        if (seen) begin
            expected = window_counts();
            check(expected > 0.0, "no window of SQA edges two to three CLK periods ahead of DONE");
            if (expected > FULL) expected = FULL;
            check(count >= expected - 1.0 && count <= expected + 1.0,
                  $sformatf("count %0d against %0.2f over the window", count, expected));

            // against the code's own frequency, with room for the accumulated jitter
            expected = PERIODS * sqa_period / CLK_PERIOD;
            if (expected > FULL) expected = FULL;
            spread = 1.0 + 5.0 * jitter * $sqrt(PERIODS) * sqa_period / CLK_PERIOD;
            check(count >= expected - spread && count <= expected + spread,
                  $sformatf("count %0d against %0.2f at the code's frequency", count, expected));
            check(below == (count < win_lo), $sformatf("BELOW against WIN_LO %0d", win_lo));
            check(above == (count > win_hi), $sformatf("ABOVE against WIN_HI %0d", win_hi));

            // result holds while SQA runs on
            held = count;
            #(5 * sqa_period);
            check(done == 1'b1 && count == held, "result moved after DONE");
        end
    endtask

    // a clear in the middle of a count, by TM or by EN, then a full measurement
    task automatic interrupted(input bit by_tm, input int low, input int high);
        tm = 1'b0;
        #(3 * CLK_PERIOD);
        start();
        #(PERIODS / 2 * sqa_period);
        check(done == 1'b0 && count > 0, "not counting halfway");
        if (by_tm) tm = 1'b0;
        else en = 1'b0;
        #10;
        check_cleared(by_tm ? "TM low did not clear mid-count" : "EN low did not clear mid-count");
        #(10 * CLK_PERIOD);
        check_cleared("clear did not hold");
        if (!by_tm) begin
            @(negedge clk);
            en = 1'b1;
        end
        measure(low, high);
    endtask

    // cases
    integer file;
    integer fields;
    string name;
    integer code;
    real freq_mhz;
    integer cases = 0;
    int nominal;

    // open window, windows on and either side of the nominal count, a crossed
    // window, and at the mid code the clears in the middle of a count
    task automatic run_case();
        cases = cases + 1;
        sqa_period = 1000.0 / freq_mhz;
        nominal = clamp(int'(PERIODS * 1000.0 / (freq_mhz * CLK_PERIOD)));

        label = $sformatf("%s code %0d open", name, code);
        measure(0, FULL);
        for (int offset = -1; offset <= 1; offset++) begin
            label = $sformatf("%s code %0d window %0d", name, code, nominal + offset);
            measure(nominal + offset, nominal + offset);
        end
        label = $sformatf("%s code %0d crossed window", name, code);
        measure(nominal + 1, nominal - 1);

        if (code == 32) begin
            label = $sformatf("%s code %0d TM low mid-count", name, code);
            interrupted(1'b1, nominal, nominal);
            label = $sformatf("%s code %0d EN low mid-count", name, code);
            interrupted(1'b0, nominal - 1, nominal + 1);
        end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("cases=%s", path)) begin
            $display("ERROR no +cases file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end

        // EN and TM start unknown and fall at once, as at power-up
        #1;
        en = 1'b0;
        tm = 1'b0;
        #(5 * CLK_PERIOD);
        check_cleared("outputs not cleared by EN low");

        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %d %f\n", name, code, freq_mhz);
            if (fields != 3 && !$feof(file)) begin
                $display("ERROR unreadable case line after %0d cases", cases);
                $finish;
            end
            if (fields == 3) run_case();
        end
        $fclose(file);

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failed = %0d", failures);
        $finish;
    end

endmodule
