// d_cosim top level around the decoder. ngspice assigns nodes to bits from the most
// significant end, so cells/decoder.spice lists its nodes from bit 3 down to bit 0.

`timescale 1ns / 1ps

module decoder_cosim (
    input  logic [3:0] pins_in,
    output logic [1:0] pins_out
);

    decoder core (
        .HITP     (pins_in[3]),
        .HITN     (pins_in[2]),
        .STROBE   (pins_in[1]),
        .RST_N    (pins_in[0]),
        .RXD      (pins_out[1]),
        .CONFLICT (pins_out[0])
    );

endmodule
