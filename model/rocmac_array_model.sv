// ============================================================================
// rocmac_array_model.sv   Real-number model of the four-column array
// ============================================================================

`timescale 1ns / 1ps

module rocmac_array_model (
    input  logic        clk,
    input  logic [15:0] rows,
    input  logic [15:0] wwl,
    input  logic [3:0]  wbl,
    input  logic [3:0]  wblb,
    input  logic [4:0]  dac,
    input  logic [3:0]  sel,
    output logic        cmp
);

    // ------------------------------------------------------------------------
    // columns
    // ------------------------------------------------------------------------

    // Each column is a whole column model with its own weights, cells and
    // mirror, and reads the same plusargs. The array uses only their cell and
    // mirror equations. The DAC and the comparator are column 0's, so the
    // array has one set of DAC draws and one comparator offset.
    logic [3:0] unused_cmp;

    rocmac_model column0 (.clk(clk), .act(rows), .wwl(wwl), .wbl(wbl[0]), .wblb(wblb[0]), .dac(dac), .cmp(unused_cmp[0]));
    rocmac_model column1 (.clk(clk), .act(rows), .wwl(wwl), .wbl(wbl[1]), .wblb(wblb[1]), .dac(dac), .cmp(unused_cmp[1]));
    rocmac_model column2 (.clk(clk), .act(rows), .wwl(wwl), .wbl(wbl[2]), .wblb(wblb[2]), .dac(dac), .cmp(unused_cmp[2]));
    rocmac_model column3 (.clk(clk), .act(rows), .wwl(wwl), .wbl(wbl[3]), .wblb(wblb[3]), .dac(dac), .cmp(unused_cmp[3]));

    // ------------------------------------------------------------------------
    // mismatch draws
    // ------------------------------------------------------------------------

    task automatic nominal();
        column0.nominal();
        column1.nominal();
        column2.nominal();
        column3.nominal();
    endtask

    // Column c draws from seed + c. Column 0's draw also gives the shared DAC.
    task automatic draw(input integer array_seed);
        column0.draw(array_seed);
        column1.draw(array_seed + 1);
        column2.draw(array_seed + 2);
        column3.draw(array_seed + 3);
    endtask

    // ------------------------------------------------------------------------
    // currents
    // ------------------------------------------------------------------------

    // conversion output of column c for the given rows
    function automatic real column_current(input int c, input logic [15:0] active);
        case (c)
            0:       return column0.node_current(column0.core_current(active & column0.weight));
            1:       return column1.node_current(column1.core_current(active & column1.weight));
            2:       return column2.node_current(column2.core_current(active & column2.weight));
            default: return column3.node_current(column3.core_current(active & column3.weight));
        endcase
    endfunction

    // A selected mirror steers its current to the shared node and a parked
    // one to the park sink, so the node sums the selected columns.
    function automatic real node_current(input logic [3:0] selected, input logic [15:0] active);
        real sum;
        sum = 0.0;
        for (int c = 0; c < 4; c++)
            if (selected[c] === 1'b1)
                sum += column_current(c, active);
        return sum;
    endfunction

    function automatic real dac_current(input logic [4:0] word);
        return column0.dac_current(word);
    endfunction

    function automatic real offset_ua();
        return column0.offset_ua;
    endfunction

    // ------------------------------------------------------------------------
    // comparator and latch
    // ------------------------------------------------------------------------

    initial cmp = 1'b0;
    always @(negedge clk)
        cmp <= node_current(sel, rows) > dac_current(dac) + offset_ua();

endmodule
