// ============================================================================
// seq_ctrl_cosim.sv   Sequencer with ports of at most 32 bits
// ============================================================================

`timescale 1ns / 1ps

// ngspice passes one 32-bit word for each port of a module cosimulated in
// Icarus, so the 64 activation bits arrive as four ports, one for each
// activation bit (act_bitK[r] is act[r][K]).
module seq_ctrl_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
    input  logic [15:0] act_bit3,
    input  logic [15:0] act_bit2,
    input  logic [15:0] act_bit1,
    input  logic [15:0] act_bit0,
    input  logic [1:0]  abits,
    input  logic        wsum,
    input  logic        wsigned,
    output logic [15:0] rows,
    output logic [4:0]  dac,
    output logic [3:0]  sel,
    output logic [31:0] result,
    output logic        done
);

    logic [15:0][3:0] act;

    for (genvar r = 0; r < 16; r++) begin : row
        assign act[r] = {act_bit3[r], act_bit2[r], act_bit1[r], act_bit0[r]};
    end

    seq_ctrl sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .act     (act),
        .abits   (abits),
        .wsum    (wsum),
        .wsigned (wsigned),
        .rows    (rows),
        .dac     (dac),
        .sel     (sel),
        .result  (result),
        .done    (done)
    );

endmodule
