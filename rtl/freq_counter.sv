// Test-mode frequency counter of euphony-phase.
// SQA is synchronised to CLK by two flops, and CLK periods are counted from one
// rising SQA edge to the edge PERIODS periods later (320 at 2.0 MHz and 10 MHz).
// DONE then rises and holds the count, with BELOW for a count under WIN_LO and
// ABOVE for one over WIN_HI. Reset and TM low clear everything asynchronously.
module freq_counter #(
    parameter int WIDTH = 10,
    parameter int PERIODS = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             tm,
    input  logic             sqa,
    input  logic [WIDTH-1:0] win_lo,
    input  logic [WIDTH-1:0] win_hi,
    output logic [WIDTH-1:0] count,
    output logic             done,
    output logic             below,
    output logic             above
);

    localparam int EDGE_BITS = $clog2(PERIODS);

    // clear from reset or TM low, asserted at once and released on CLK
    logic clear_n_async;
    logic [1:0] release_sync;
    logic clear_n;

    assign clear_n_async = rst_n & tm;

    always_ff @(posedge clk or negedge clear_n_async) begin
        if (!clear_n_async) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign clear_n = release_sync[1];

    // SQA synchroniser and rising-edge detect. The three flops are set, not
    // reset, so that SQA already high at the release is not taken for an edge.
    logic sqa_meta, sqa_sync, sqa_last;
    logic rise;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sqa_meta <= 1'b1;
            sqa_sync <= 1'b1;
            sqa_last <= 1'b1;
        end else begin
            sqa_meta <= sqa;
            sqa_sync <= sqa_meta;
            sqa_last <= sqa_sync;
        end
    end

    assign rise = sqa_sync & ~sqa_last;

    // window of PERIODS SQA periods
    logic started;
    logic [EDGE_BITS-1:0] edges;
    logic [WIDTH-1:0] next_count;
    logic last_edge;

    assign next_count = (&count) ? count : count + 1'b1;
    assign last_edge = started && rise && (edges == EDGE_BITS'(PERIODS - 1));

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            started <= 1'b0;
            edges <= '0;
            count <= '0;
            done <= 1'b0;
            below <= 1'b0;
            above <= 1'b0;
        end else if (!done) begin
            if (!started) begin
                started <= rise;
            end else begin
                count <= next_count;
                if (rise) edges <= edges + 1'b1;
                if (last_edge) begin
                    done <= 1'b1;
                    below <= next_count < win_lo;
                    above <= next_count > win_hi;
                end
            end
        end
    end

endmodule
