// ============================================================================
// seq_reset.sv   Unknown outputs of the sequencer after reset
// ============================================================================

`timescale 1ns / 1ps

module seq_reset;

    logic        clk     = 1'b0;
    logic        rst_n;
    logic        start   = 1'b0;
    logic        cmp     = 1'b0;
    logic [63:0] act     = '0;
    logic [1:0]  abits   = '0;
    logic        wsum    = 1'b0;
    logic        wsigned = 1'b0;
    wire  [15:0] rows;
    wire  [4:0]  dac;
    wire  [3:0]  sel;
    wire  [31:0] result;
    wire         done;

    always #50 clk = ~clk;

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

    // ------------------------------------------------------------------------
    // output bits seen unknown
    // ------------------------------------------------------------------------

    localparam int OUTPUTS = 58;

    logic [OUTPUTS-1:0] unknown = '0;

    function automatic string name_of(input int k);
        if (k < 16)
            return $sformatf("rows[%0d]", k);
        else if (k < 21)
            return $sformatf("dac[%0d]", k - 16);
        else if (k < 25)
            return $sformatf("sel[%0d]", k - 21);
        else if (k < 57)
            return $sformatf("result[%0d][%0d]", (k - 25) / 8, (k - 25) % 8);
        else
            return "done";
    endfunction

    task automatic sample(input string moment);
        logic [OUTPUTS-1:0] outputs;

        outputs = {done, result, sel, dac, rows};
        for (int k = 0; k < OUTPUTS; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                if (!unknown[k])
                    $display("unknown %s %s", name_of(k), moment);
                unknown[k] = 1'b1;
            end
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    // rst_n is left unknown until 20 ns, so its fall to 0 is an edge.
    initial begin
        #20 rst_n = 1'b0;
        @(posedge clk) #10;
        sample("in reset");

        #20 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #10 sample("after reset");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
