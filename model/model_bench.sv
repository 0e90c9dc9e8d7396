// ============================================================================
// model_bench.sv   Static sweep, columns and conversions of the model
// ============================================================================

`timescale 1ns / 1ps

module model_bench;

    localparam int COLUMNS   = 200;
    localparam int SEED_BASE = 1000;

    logic        clk = 1'b0;
    logic        clkd;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] act = '0;
    logic [15:0] wwl = '0;
    logic        wbl = 1'b0;
    logic        wblb = 1'b1;
    logic [4:0]  dac;
    logic [4:0]  word = '0;
    logic [4:0]  code;
    logic        cmp;
    logic        done;
    logic        sweeping = 1'b1;

    int code_errors = 0;

    // ------------------------------------------------------------------------
    // column, controller and clocks
    // ------------------------------------------------------------------------

    rocmac_model column (
        .clk  (clk),
        .act  (act),
        .wwl  (wwl),
        .wbl  (wbl),
        .wblb (wblb),
        .dac  (sweeping ? word : dac),
        .cmp  (cmp)
    );

    sar_ctrl controller (
        .clk   (clkd),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .dac   (dac),
        .code  (code),
        .done  (done)
    );

    // 10 MHz clock, controller on its inverse 5 ns later
    always #50 clk = ~clk;
    assign #5 clkd = ~clk;

    function automatic logic [15:0] rows(input int mac);
        return (mac >= 16) ? 16'hffff : 16'((32'd1 << mac) - 1);
    endfunction

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    initial begin
        // every weight 1
        wbl = 1'b1;
        wblb = 1'b0;
        wwl = '1;
        #20 wwl = '0;

        // static currents of the nominal column
        for (int mac = 0; mac <= 16; mac++) begin
            act = rows(mac);
            #1 $display("mac %0d %.9e", mac, column.i_node_ua);
        end
        for (int w = 0; w < 24; w++) begin
            word = 5'(w);
            #1 $display("word %0d %.9e", w, column.i_dac_ua);
        end
        $display("offset %.9e", column.offset_ua);

        // full-scale currents of columns with their own mismatch
        for (int c = 1; c <= COLUMNS; c++) begin
            real node0, node16, dac0, dac16;
            column.draw(SEED_BASE + c);
            act = '0;
            word = 5'd0;
            #1 node0 = column.i_node_ua;
            dac0 = column.i_dac_ua;
            act = '1;
            word = 5'd16;
            #1 node16 = column.i_node_ua;
            dac16 = column.i_dac_ua;
            $display("column %0d %.9e %.9e %.9e %.9e", SEED_BASE + c, node0, node16, dac0, dac16);
        end

        // conversions of the nominal column through the controller
        column.nominal();
        sweeping = 1'b0;
        rst_n = 1'b0;
        @(posedge clkd);
        #10 rst_n = 1'b1;
        for (int mac = 0; mac <= 16; mac++) begin
            act = rows(mac);
            repeat (2) @(posedge clk);
            start = 1'b1;
            @(posedge clk);
            start = 1'b0;
            @(posedge done);
            #1 if (code !== 5'(mac)) code_errors++;
            $display("code %0d %0d", mac, code);
        end
        $display("code_errors %0d", code_errors);
        $finish;
    end

endmodule
