// Trim controller for d_cosim
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, because vlnggen
// reorders ports. d_cosim maps the most significant bit to its first node.
module rx_trim_ctrl_cosim (
    input  logic [25:0] pins_in,
    output logic [11:0] pins_out
);

    rx_trim_ctrl controller (
        .clk(pins_in[25]),
        .rst_n(pins_in[24]),
        .start(pins_in[23]),
        .cmp(pins_in[22]),
        .fuse_valid(pins_in[21]),
        .gain_low(pins_in[20]),
        .fuse_code_low(pins_in[19:10]),
        .fuse_code(pins_in[9:0]),
        .code(pins_out[9:0]),
        .sense(pins_out[10]),
        .done(pins_out[11])
    );

endmodule
