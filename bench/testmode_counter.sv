// freq_counter behind one input and one output vector, for d_cosim
`timescale 1ns / 1ps

module testmode_counter (
    input  logic [23:0] pins,
    output logic [12:0] result
);

    // pins:   clk rst_n tm sqa win_lo[9:0] win_hi[9:0]
    // result: count[9:0] done below above
    freq_counter counter (
        .clk   (pins[23]),
        .rst_n (pins[22]),
        .tm    (pins[21]),
        .sqa   (pins[20]),
        .win_lo(pins[19:10]),
        .win_hi(pins[9:0]),
        .count (result[12:3]),
        .done  (result[2]),
        .below (result[1]),
        .above (result[0])
    );

endmodule
