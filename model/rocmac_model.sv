// ============================================================================
// rocmac_model.sv   Real-number model of the Rocmac column
// ============================================================================

`timescale 1ns / 1ps

module rocmac_model (
    input  logic        clk,
    input  logic [15:0] act,
    input  logic [15:0] wwl,
    input  logic        wbl,
    input  logic        wblb,
    input  logic [4:0]  dac,
    output logic        cmp
);

    // ------------------------------------------------------------------------
    // parameters, in the units of the benches (uA, fractions)
    // ------------------------------------------------------------------------

    real iunit_ua         = 1.0;     // conducting cell at MAC 1
    real unit_sigma       = 0.03;    // relative, one cell
    real bl_shift_coef    = 0.0;     // relative change of each cell per conducting row
    real istand_ua        = 1.0;     // standing unit and idle cells at MAC 0
    real mirror_gain      = 1.0;     // conversion output over mirror input
    real mirror_sigma     = 0.006;   // relative, whole mirror
    real mirror_offset_ua = 0.0;     // conversion output at zero input
    real dac_base_ua      = 1.5;     // word 0: half-unit cell and the output's replica sink
    real dac_sigma        = 0.03;    // relative, one DAC cell
    real offset_ua        = 0.0;     // comparator flip current at the node
    real dac_unit0_ua     = 1.0;     // one cell of bit 0's group
    real dac_unit1_ua     = 1.0;     // one cell of bit 1's group of 2
    real dac_unit2_ua     = 1.0;     // one cell of bit 2's group of 4
    real dac_unit3_ua     = 1.0;     // one cell of bit 3's group of 8
    real dac_unit4_ua     = 1.0;     // one cell of bit 4's group of 16

    // ------------------------------------------------------------------------
    // mismatch draws, zero for the nominal column
    // ------------------------------------------------------------------------

    real cell_draw [16];
    real dac_draw  [31];
    real mirror_draw;

    logic [15:0] weight;
    int          draw_count = 0;
    real         i_core_ua;
    real         i_node_ua;
    real         i_dac_ua;

    integer draw_seed;

    function automatic real normal();
        return $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic nominal();
        for (int k = 0; k < 16; k++) cell_draw[k] = 0.0;
        for (int j = 0; j < 31; j++) dac_draw[j] = 0.0;
        mirror_draw = 0.0;
        draw_count++;
    endtask

    task automatic draw(input integer column_seed);
        draw_seed = column_seed;
        for (int k = 0; k < 16; k++) cell_draw[k] = normal();
        for (int j = 0; j < 31; j++) dac_draw[j] = normal();
        mirror_draw = normal();
        draw_count++;
    endtask

    // Every parameter can be set from the command line (+iunit_ua=0.99), so
    // that the values of a block run reach the model without a rebuild.
    initial begin
        void'($value$plusargs("iunit_ua=%f", iunit_ua));
        void'($value$plusargs("unit_sigma=%f", unit_sigma));
        void'($value$plusargs("bl_shift_coef=%f", bl_shift_coef));
        void'($value$plusargs("istand_ua=%f", istand_ua));
        void'($value$plusargs("mirror_gain=%f", mirror_gain));
        void'($value$plusargs("mirror_sigma=%f", mirror_sigma));
        void'($value$plusargs("mirror_offset_ua=%f", mirror_offset_ua));
        void'($value$plusargs("dac_base_ua=%f", dac_base_ua));
        void'($value$plusargs("dac_sigma=%f", dac_sigma));
        void'($value$plusargs("offset_ua=%f", offset_ua));
        void'($value$plusargs("dac_unit0_ua=%f", dac_unit0_ua));
        void'($value$plusargs("dac_unit1_ua=%f", dac_unit1_ua));
        void'($value$plusargs("dac_unit2_ua=%f", dac_unit2_ua));
        void'($value$plusargs("dac_unit3_ua=%f", dac_unit3_ua));
        void'($value$plusargs("dac_unit4_ua=%f", dac_unit4_ua));
        nominal();
    end

    // ------------------------------------------------------------------------
    // weight cells and their write port
    // ------------------------------------------------------------------------

    // A row takes wbl while its wwl is high and the bit lines are driven
    // apart; with both bit lines equal the cell keeps its state.
    always @* begin
        for (int k = 0; k < 16; k++)
            if (wwl[k] === 1'b1 && wbl !== wblb && (wbl === 1'b0 || wbl === 1'b1))
                weight[k] = wbl;
    end

    // ------------------------------------------------------------------------
    // column current through the clamp and the mirror
    // ------------------------------------------------------------------------

    function automatic real core_current(input logic [15:0] rows);
        real sum;
        int  conducting;
        conducting = $countones(rows);
        sum = istand_ua;
        for (int k = 0; k < 16; k++)
            if (rows[k])
                sum += iunit_ua * (1.0 + unit_sigma * cell_draw[k]) * (1.0 + bl_shift_coef * conducting);
        return sum;
    endfunction

    function automatic real node_current(input real core_ua);
        return mirror_gain * (1.0 + mirror_sigma * mirror_draw) * core_ua + mirror_offset_ua;
    endfunction

    // ------------------------------------------------------------------------
    // reference DAC
    // ------------------------------------------------------------------------

    function automatic real dac_unit(input int bit_index);
        case (bit_index)
            0:       return dac_unit0_ua;
            1:       return dac_unit1_ua;
            2:       return dac_unit2_ua;
            3:       return dac_unit3_ua;
            default: return dac_unit4_ua;
        endcase
    endfunction

    // Cells 0, 1-2, 3-6, 7-14 and 15-30 make the groups of bits 0 to 4.
    function automatic real dac_current(input logic [4:0] word);
        real sum;
        int  index;
        sum  = dac_base_ua;
        index = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            for (int j = 0; j < (1 << bit_index); j++) begin
                if (word[bit_index])
                    sum += dac_unit(bit_index) * (1.0 + dac_sigma * dac_draw[index]);
                index++;
            end
        return sum;
    endfunction

    // draw_count stands for the draws, which the functions read unseen
    always @(act, weight, dac, draw_count) begin
        i_core_ua = core_current(act & weight);
        i_node_ua = node_current(i_core_ua);
        i_dac_ua  = dac_current(dac);
    end

    // ------------------------------------------------------------------------
    // comparator and latch
    // ------------------------------------------------------------------------

    // The node integrates while clk is high; the latch decides at the falling
    // edge and holds its decision until the next one.
    initial cmp = 1'b0;
    always @(negedge clk)
        cmp <= node_current(core_current(act & weight)) > dac_current(dac) + offset_ua;

endmodule
