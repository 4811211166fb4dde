// Pulse-polarity decoder of the Aparx receiver.
// On every rising STROBE edge it looks at the two latch decisions: HITP alone sets RXD, HITN
// alone clears it, and both together hold RXD and raise CONFLICT for that strobe period.
// RST_N sets RXD to 1 at once and is released two STROBE edges after it rises, so RXD leaves
// reset on a clock edge.

`timescale 1ns / 1ps

module decoder (
    input  logic HITP,
    input  logic HITN,
    input  logic STROBE,
    input  logic RST_N,
    output logic RXD,
    output logic CONFLICT
);

    // reset release synchroniser
    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge STROBE or negedge RST_N) begin
        if (!RST_N) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

    // set, clear, hold
    always_ff @(posedge STROBE or negedge run) begin
        if (!run) begin
            RXD      <= 1'b1;
            CONFLICT <= 1'b0;
        end else begin
            CONFLICT <= HITP & HITN;
            if (HITP != HITN) RXD <= HITP;
        end
    end

endmodule
