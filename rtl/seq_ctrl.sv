// ============================================================================
// seq_ctrl.sv   Sequencer of the four-column array
// ============================================================================

`timescale 1ns / 1ps

module seq_ctrl (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             cmp,
    input  logic [15:0][3:0] act,
    input  logic [1:0]       abits,
    input  logic             wsum,
    input  logic             wsigned,
    output logic [15:0]      rows,
    output logic [4:0]       dac,
    output logic [3:0]       sel,
    output logic [3:0][7:0]  result,
    output logic             done
);

    typedef enum logic [1:0] {IDLE, SETTLE1, SETTLE2, CONVERT} state_t;

    state_t           state;
    logic [4:0]       trial;
    logic [1:0]       bits_left;
    logic             wsum_held;
    logic             wsigned_held;
    logic [3:0]       held [16];
    logic [7:0]       acc  [4];

    // ------------------------------------------------------------------------
    // SAR decision
    // ------------------------------------------------------------------------

    // As in sar_ctrl, the result so far is read back from the word under trial.
    logic [4:0] decided;
    assign decided = (dac & ~(trial - 5'd1)) | (cmp ? trial : 5'd0);

    // ------------------------------------------------------------------------
    // rows and accumulators
    // ------------------------------------------------------------------------

    // Each row's activation is held with the bit under conversion at bit 3,
    // so the row outputs come straight from flip-flops and cannot glitch.
    for (genvar r = 0; r < 16; r++) begin : row
        assign rows[r] = held[r][3];
    end

    // cmp settles only 2 ns before the edge. At a column's last trial the
    // word's bit 0 is clear, so the doubled accumulator plus the word is even
    // and cmp fills its bit 0 with no carry after it.
    logic [7:0] doubled [4];

    for (genvar c = 0; c < 4; c++) begin : column
        assign doubled[c] = {acc[c][6:0], 1'b0} + 8'(dac);
    end

    // column 3 with its last code added, for the results
    logic [7:0] last;
    assign last = {doubled[3][7:1], cmp};

    // ------------------------------------------------------------------------
    // weighted sum
    // ------------------------------------------------------------------------

    // Twelve bits hold both the unsigned sum (at most 3600) and the signed
    // one (-1920 to 1680). The signed sum is sign-extended to 16 bits.
    // Both sums are prepared from registers, and cmp picks one.
    logic [11:0] partial;
    logic [11:0] weighted_low;
    logic [11:0] weighted_high;
    logic [11:0] weighted;
    logic [15:0] weighted_out;

    assign partial       = 12'(acc[0]) + 12'({acc[1], 1'b0}) + 12'({acc[2], 2'b0});
    assign weighted_low  = wsigned_held ? partial - 12'({doubled[3], 3'b0})
                                        : partial + 12'({doubled[3], 3'b0});
    assign weighted_high = wsigned_held ? weighted_low - 12'd8 : weighted_low + 12'd8;
    assign weighted      = cmp ? weighted_high : weighted_low;
    assign weighted_out  = {{4{wsigned_held & weighted[11]}}, weighted};

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            trial        <= '0;
            dac          <= '0;
            sel          <= 4'b0001;
            bits_left    <= '0;
            wsum_held    <= 1'b0;
            wsigned_held <= 1'b0;
            result       <= '0;
            done         <= 1'b0;
            for (int r = 0; r < 16; r++) held[r] <= '0;
            for (int c = 0; c < 4; c++) acc[c] <= '0;
        end else begin
            case (state)

                // inputs registered, most significant activation bit on the rows
                IDLE:
                    if (start) begin
                        state        <= SETTLE1;
                        bits_left    <= abits;
                        wsum_held    <= wsum;
                        wsigned_held <= wsigned;
                        done         <= 1'b0;
                        for (int c = 0; c < 4; c++) acc[c] <= '0;
                        for (int r = 0; r < 16; r++)
                            held[r] <= act[r] << (2'd3 - abits);
                    end

                // rows and vbias settle for two periods
                SETTLE1:
                    state <= SETTLE2;

                SETTLE2: begin
                    state <= CONVERT;
                    trial <= 5'b10000;
                    dac   <= 5'b01111;
                end

                CONVERT:
                    if (!trial[0]) begin
                        trial <= trial >> 1;
                        dac   <= decided | ((trial >> 1) - 5'd1);
                    end else begin
                        for (int c = 0; c < 4; c++)
                            if (sel[c])
                                acc[c] <= {doubled[c][7:1], cmp};

                        // The next column's first trial is set on this same
                        // edge, so no idle edge falls between columns.
                        if (!sel[3]) begin
                            sel   <= sel << 1;
                            trial <= 5'b10000;
                            dac   <= 5'b01111;
                        end else begin
                            sel   <= 4'b0001;
                            trial <= '0;
                            dac   <= '0;
                            for (int r = 0; r < 16; r++)
                                held[r] <= held[r] << 1;
                            if (bits_left != 2'd0) begin
                                state     <= SETTLE1;
                                bits_left <= bits_left - 2'd1;
                            end else begin
                                state <= IDLE;
                                done  <= 1'b1;
                                if (wsum_held)
                                    result <= {16'b0, weighted_out};
                                else
                                    result <= {last, acc[2], acc[1], acc[0]};
                            end
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
