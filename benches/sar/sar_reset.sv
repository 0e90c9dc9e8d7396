// ============================================================================
// sar_reset.sv   Unknown outputs of the SAR controller after reset
// ============================================================================

`timescale 1ns / 1ps

module sar_reset;

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp   = 1'b0;
    wire  [4:0] dac;
    wire  [4:0] code;
    wire        done;

    always #50 clk = ~clk;

    sar_ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .dac   (dac),
        .code  (code),
        .done  (done)
    );

    // ------------------------------------------------------------------------
    // output bits seen unknown
    // ------------------------------------------------------------------------

    logic [10:0] unknown = '0;

    task automatic sample(input string moment);
        logic [10:0] outputs;

        outputs = {done, code, dac};
        for (int k = 0; k < 11; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                if (!unknown[k])
                    $display("unknown %s %s", name_of(k), moment);
                unknown[k] = 1'b1;
            end
    endtask

    function automatic string name_of(input int k);
        if (k < 5)
            return $sformatf("dac[%0d]", k);
        else if (k < 10)
            return $sformatf("code[%0d]", k - 5);
        else
            return "done";
    endfunction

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
