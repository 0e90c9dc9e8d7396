// ============================================================================
// sar_ctrl.sv   Five-bit SAR controller of the column
// ============================================================================

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [4:0] dac,
    output logic [4:0] code,
    output logic       done
);

    // One-hot bit under trial, all zero while idle
    logic [4:0] trial;
    logic [4:0] decided;

    // The word under trial is the result so far with the trial bit clear and
    // every lower bit set, so the result is recovered from dac by clearing
    // the bits below the trial bit. No separate result register is kept.
    assign decided = (dac & ~(trial - 5'd1)) | (cmp ? trial : 5'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial <= '0;
            dac   <= '0;
            code  <= '0;
            done  <= 1'b0;
        end else if (trial == '0) begin
            if (start) begin
                trial <= 5'b10000;
                dac   <= 5'b01111;
                done  <= 1'b0;
            end
        end else if (trial[0]) begin
            trial <= '0;
            dac   <= '0;
            code  <= decided;
            done  <= 1'b1;
        end else begin
            trial <= trial >> 1;
            dac   <= decided | ((trial >> 1) - 5'd1);
        end
    end

endmodule
