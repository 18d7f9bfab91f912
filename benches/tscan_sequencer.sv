// The sequencer as one d_cosim instance for the tscan bench. d_cosim takes one
// input and one output vector, and the first node of each bracket list in the
// deck is the vector's most significant bit.

`timescale 1ns / 1ps

module tscan_sequencer (
    input  logic [4:0] pins,    // clk, rst_n, test[1], test[0], strobe
    output logic [9:0] lines    // ladder_en tap0 tap1 tap2 pin_off fb_en bus_out bus_in nonly ponly
);

    test_sequencer sequencer (
        .clk      (pins[4]),
        .rst_n    (pins[3]),
        .test     (pins[2:1]),
        .strobe   (pins[0]),
        .ladder_en(lines[9]),
        .tap0     (lines[8]),
        .tap1     (lines[7]),
        .tap2     (lines[6]),
        .pin_off  (lines[5]),
        .fb_en    (lines[4]),
        .bus_out  (lines[3]),
        .bus_in   (lines[2]),
        .nonly    (lines[1]),
        .ponly    (lines[0])
    );

endmodule
