// ============================================================================
// sar_bench.sv   Self-checking bench of the SAR controller
// ============================================================================

`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD_NS   = 100.0;
    localparam real DELAY_MIN   = 3.6;
    localparam real DELAY_MAX   = 9.3;
    localparam int  COLUMNS     = 9;
    localparam int  COLUMN_SEED = 2600;
    localparam int  EDGE_LIMIT  = 12;
    localparam int  STOP_PERIODS = 3;

    // cases
    localparam int SWEEP        = 0;
    localparam int BACK_TO_BACK = 1;
    localparam int BUSY_START   = 2;
    localparam int RESET        = 3;
    localparam int STOP_HIGH    = 4;
    localparam int STOP_LOW     = 5;
    localparam int CASES        = 6;

    // ------------------------------------------------------------------------
    // clock, column and controller
    // ------------------------------------------------------------------------

    logic        clk           = 1'b0;
    logic        clkd          = 1'b1;
    logic        clock_running = 1'b1;
    real         delay_ns      = DELAY_MIN;
    logic        rst_n         = 1'b1;
    logic        start         = 1'b0;
    logic [15:0] act           = '0;
    logic [15:0] wwl           = '0;
    logic        wbl           = 1'b0;
    logic        wblb          = 1'b0;
    wire  [4:0]  dac;
    wire  [4:0]  code;
    wire         done;
    wire         cmp;

    always #(PERIOD_NS / 2) if (clock_running) clk = ~clk;

    // Transport delay, so that t_d can change between conversions.
    always @(clk) clkd <= #(delay_ns) ~clk;

    rocmac_model column (
        .clk  (clk),
        .act  (act),
        .wwl  (wwl),
        .wbl  (wbl),
        .wblb (wblb),
        .dac  (dac),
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

    // ------------------------------------------------------------------------
    // tallies
    // ------------------------------------------------------------------------

    int failures = 0;
    int current_case = SWEEP;
    int conversions [CASES];
    int case_failures [CASES];
    int column_index = 0;
    int mismatched_conversions = 0;
    int mismatched_off_mac = 0;

    task automatic slip(input string what);
        failures++;
        case_failures[current_case]++;
        $display("slip at %0.1f ns, column %0d: %s", $realtime, column_index, what);
    endtask

    // ------------------------------------------------------------------------
    // protocol monitor
    // ------------------------------------------------------------------------

    // phase counts rising clkd edges since start was taken, and is 0 while idle.
    int         phase         = 0;
    logic [4:0] result_expected;
    logic [4:0] word_expected = '0;
    logic [4:0] code_expected = '0;
    logic       done_expected = 1'b0;
    logic       checking      = 1'b0;
    realtime    last_edge_ns  = 0.0;

    task automatic check_outputs(input string moment);
        if (dac !== word_expected)
            slip($sformatf("dac %b after %s, expected %b", dac, moment, word_expected));
        if (done !== done_expected)
            slip($sformatf("done %b after %s, expected %b", done, moment, done_expected));
        if (code !== code_expected)
            slip($sformatf("code %b after %s, expected %b", code, moment, code_expected));
    endtask

    task automatic expect_reset();
        phase         = 0;
        word_expected = '0;
        code_expected = '0;
        done_expected = 1'b0;
    endtask

    always @(posedge clkd) begin
        string edge_name;

        last_edge_ns = $realtime;
        if (rst_n !== 1'b1) begin
            edge_name = "rising clkd in reset";
            expect_reset();
        end else if (phase == 0) begin
            edge_name = "idle rising clkd";
            if (start === 1'b1) begin
                edge_name       = "rising clkd 1";
                phase           = 1;
                result_expected = '0;
                word_expected   = 5'b01111;
                done_expected   = 1'b0;
            end
        end else begin
            if (cmp === 1'b1)
                result_expected[5 - phase] = 1'b1;
            phase++;
            edge_name = $sformatf("rising clkd %0d", phase);
            if (phase == 6) begin
                phase         = 0;
                word_expected = '0;
                code_expected = result_expected;
                done_expected = 1'b1;
            end else begin
                word_expected = result_expected | ((5'd1 << (5 - phase)) - 5'd1);
            end
        end

        #1 if (checking) check_outputs(edge_name);
    end

    always @(negedge rst_n) begin
        expect_reset();
        #1 if (checking) check_outputs("reset");
    end

    // Nonblocking updates land in the time step of the rising clkd, so any
    // other change of an output is a glitch or a missed edge.
    always @(dac, code, done)
        if (checking && rst_n === 1'b1 && $realtime != last_edge_ns)
            slip("outputs moved away from a rising clkd");

    // ------------------------------------------------------------------------
    // reference search on the model's own currents
    // ------------------------------------------------------------------------

    function automatic logic [4:0] reference_code(input logic [15:0] rows);
        real        node_ua;
        logic [4:0] result;
        logic [4:0] word;

        node_ua = column.node_current(column.core_current(rows));
        result  = '0;
        for (int b = 4; b >= 0; b--) begin
            word = result | ((5'd1 << b) - 5'd1);
            if (node_ua > column.dac_current(word) + column.offset_ua)
                result[b] = 1'b1;
        end
        return result;
    endfunction

    task automatic check_code(input logic [15:0] rows, input int mac);
        logic [4:0] expected;

        expected = reference_code(rows);
        conversions[current_case]++;
        if (code !== expected || (column_index == 0 && code !== mac))
            slip($sformatf("code %0d at MAC %0d, reference search %0d", code, mac, expected));
        if (column_index > 0) begin
            mismatched_conversions++;
            if (code !== mac)
                mismatched_off_mac++;
        end
    endtask

    // ------------------------------------------------------------------------
    // weight patterns
    // ------------------------------------------------------------------------

    integer pattern_seed = 41;

    function automatic int pick(input int count);
        return $unsigned($random(pattern_seed)) % count;
    endfunction

    // Style 0 leaves the other rows at weight 1 and inactive, style 1 at
    // weight 0 and active, style 2 mixes both with idle rows.
    task automatic make_pattern(input int mac, input int style,
                                output logic [15:0] weights, output logic [15:0] activations);
        logic [15:0] conducting;
        int          order [16];
        int          other;
        int          swap;
        int          row;

        for (int k = 0; k < 16; k++) order[k] = k;
        for (int k = 15; k > 0; k--) begin
            other        = pick(k + 1);
            swap         = order[k];
            order[k]     = order[other];
            order[other] = swap;
        end

        weights     = '0;
        activations = '0;
        for (int k = 0; k < 16; k++) begin
            row = order[k];
            if (k < mac) begin
                weights[row]     = 1'b1;
                activations[row] = 1'b1;
            end else if (style == 0) begin
                weights[row] = 1'b1;
            end else if (style == 1) begin
                activations[row] = 1'b1;
            end else begin
                case (pick(3))
                    0:       weights[row] = 1'b1;
                    1:       activations[row] = 1'b1;
                    default: ;
                endcase
            end
        end

        // Icarus miscounts $countones of an expression of output arguments.
        conducting = weights & activations;
        if ($countones(conducting) != mac)
            $fatal(1, "pattern for MAC %0d conducts %0d rows", mac, $countones(conducting));
    endtask

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------

    int serial = 0;

    // Rows of equal data are written together, ones first.
    task automatic write_weights(input logic [15:0] weights);
        wbl  = 1'b1;
        wblb = 1'b0;
        #5  wwl = weights;
        #20 wwl = '0;
        #5  wbl  = 1'b0;
            wblb = 1'b1;
        #5  wwl = ~weights;
        #20 wwl = '0;
        #5  wblb = 1'b0;
    endtask

    task automatic stop_clock(input logic level);
        if (level)
            @(posedge clk) #1;
        clock_running = 1'b0;
        #(STOP_PERIODS * PERIOD_NS) clock_running = 1'b1;
    endtask

    // One conversion, disturbed as its case says after rising clkd number
    // at_edge (0 for none). A chained conversion starts as soon as the
    // previous done has risen.
    task automatic convert(input logic [15:0] weights, input logic [15:0] activations,
                           input int mac, input int at_edge, input logic chained);
        int edges;

        if (!chained) begin
            serial++;
            delay_ns = (serial % 2) ? DELAY_MAX : DELAY_MIN;
            write_weights(weights);
            @(posedge clk) #1 act = activations;
            repeat (2) @(posedge clk);
            #1;
        end
        start = 1'b1;
        @(posedge clkd) #1 start = 1'b0;

        edges = 1;
        while (done !== 1'b1 && edges < EDGE_LIMIT) begin
            start = current_case == BUSY_START && edges == at_edge;
            if (edges == at_edge) begin
                case (current_case)
                    STOP_HIGH: stop_clock(1'b1);
                    STOP_LOW:  stop_clock(1'b0);
                    RESET: begin
                        #30 rst_n = 1'b0;
                        @(posedge clkd) #30 rst_n = 1'b1;
                        return;
                    end
                    default: ;
                endcase
            end
            @(posedge clkd) #1;
            edges++;
        end
        start = 1'b0;

        if (done !== 1'b1) begin
            conversions[current_case]++;
            slip($sformatf("no done within %0d rising clkd at MAC %0d", EDGE_LIMIT, mac));
            return;
        end
        check_code(weights & activations, mac);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------

    initial begin
        #(1000 * 1000 * PERIOD_NS);
        $display("slip: the bench ran past its time limit");
        $fatal(1, "time limit");
    end

    initial begin
        logic [15:0] weights;
        logic [15:0] activations;
        int          mac;

        // power-up reset, falling after time zero
        checking = 1'b1;
        #5 rst_n = 1'b0;
        @(posedge clkd) #30 rst_n = 1'b1;

        for (column_index = 0; column_index < COLUMNS; column_index++) begin
            if (column_index == 0)
                column.nominal();
            else
                column.draw(COLUMN_SEED + column_index);

            // every MAC value, chained pairs on the mixed pattern
            for (mac = 0; mac <= 16; mac++)
                for (int style = 0; style < 3; style++) begin
                    make_pattern(mac, style, weights, activations);
                    current_case = SWEEP;
                    convert(weights, activations, mac, 0, 1'b0);
                    if (style == 2) begin
                        current_case = BACK_TO_BACK;
                        convert(weights, activations, mac, 0, 1'b1);
                    end
                end

            // disturbances after each rising clkd of a conversion
            for (int at_edge = 1; at_edge <= 5; at_edge++) begin
                mac = 1 + (5 * at_edge + 3 * column_index) % 16;
                make_pattern(mac, 2, weights, activations);

                current_case = BUSY_START;
                convert(weights, activations, mac, at_edge, 1'b0);

                current_case = RESET;
                convert(weights, activations, mac, at_edge, 1'b0);
                convert(weights, activations, mac, 0, 1'b0);

                current_case = STOP_HIGH;
                convert(weights, activations, mac, at_edge, 1'b0);

                current_case = STOP_LOW;
                convert(weights, activations, mac, at_edge, 1'b0);
            end
        end

        // summary
        $display("case            conversions  failures");
        $display("sweep           %11d  %8d", conversions[SWEEP], case_failures[SWEEP]);
        $display("back to back    %11d  %8d", conversions[BACK_TO_BACK], case_failures[BACK_TO_BACK]);
        $display("start while busy%11d  %8d", conversions[BUSY_START], case_failures[BUSY_START]);
        $display("reset           %11d  %8d", conversions[RESET], case_failures[RESET]);
        $display("clock held high %11d  %8d", conversions[STOP_HIGH], case_failures[STOP_HIGH]);
        $display("clock held low  %11d  %8d", conversions[STOP_LOW], case_failures[STOP_LOW]);
        $display("mismatched columns: %0d of %0d conversions give a code other than MAC, for information",
                 mismatched_off_mac, mismatched_conversions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
