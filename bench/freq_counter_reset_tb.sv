// Reset test of freq_counter: no output may be unknown or floating once cleared
`timescale 1ns / 1ps

module freq_counter_reset_tb;

    localparam int WIDTH = 10;
    localparam real CLK_PERIOD = 100.0;
    localparam real SQA_PERIOD = 500.0;

    // every input but CLK starts unknown
    logic clk = 1'b0;
    logic en;
    logic tm;
    logic sqa;
    logic [WIDTH-1:0] win_lo;
    logic [WIDTH-1:0] win_hi;
    logic gclk;
    logic [WIDTH-1:0] count;
    logic done, below, above;

    assign gclk = clk & en & tm;

    freq_counter dut (
        .clk(gclk), .rst_n(en), .tm(tm), .sqa(sqa),
        .win_lo(win_lo), .win_hi(win_hi),
        .count(count), .done(done), .below(below), .above(above)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    integer checked = 0;
    integer unknown = 0;

    task automatic sample(input string when);
        logic [WIDTH+2:0] outputs;
        outputs = {count, done, below, above};
        for (int i = 0; i <= WIDTH + 2; i++) begin
            checked = checked + 1;
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown = unknown + 1;
                $display("UNKNOWN bit %0d of {count, done, below, above} is %b: %s", i, outputs[i], when);
            end
        end
    endtask

    task automatic run_sqa(input int periods);
        repeat (periods) begin
            sqa = 1'b1;
            #(SQA_PERIOD / 2) sqa = 1'b0;
            #(SQA_PERIOD / 2);
        end
    endtask

    initial begin
        // EN low, the rest left open
        #1 en = 1'b0;
        #10 sample("EN low, other inputs unknown");
        #(5 * CLK_PERIOD) sample("EN low for five CLK periods");
        tm = 1'b1;
        #(5 * CLK_PERIOD) sample("EN low, TM high");

        // release and one measurement
        sqa = 1'b0;
        win_lo = 10'd310;
        win_hi = 10'd330;
        @(negedge clk) en = 1'b1;
        #(10 * CLK_PERIOD) sample("EN high, no SQA edge yet");
        run_sqa(70);
        sample("after a measurement");
        if (done !== 1'b1) $display("NOTE no DONE after 70 SQA periods");

        // TM low is the second clear, with SQA and the window left open
        tm = 1'b0;
        sqa = 1'bx;
        win_lo = 'x;
        win_hi = 'x;
        #10 sample("TM low, SQA and window unknown");
        #(5 * CLK_PERIOD) sample("TM low for five CLK periods");

        // test mode again, then EN low with TM unknown
        sqa = 1'b0;
        win_lo = 10'd310;
        win_hi = 10'd330;
        @(negedge clk) tm = 1'b1;
        #(10 * CLK_PERIOD) sample("TM high again, no SQA edge yet");
        run_sqa(10);
        en = 1'b0;
        tm = 1'bx;
        #10 sample("EN low mid-count, TM unknown");
        #(5 * CLK_PERIOD) sample("EN low for five CLK periods, TM unknown");

        $display("outputs_checked = %0d", checked);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
