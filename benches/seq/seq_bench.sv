// ============================================================================
// seq_bench.sv   Self-checking bench of the array sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_bench;

    localparam real PERIOD_NS    = 100.0;
    localparam real DELAY_MIN    = 3.6;
    localparam real DELAY_MAX    = 9.3;
    localparam int  ARRAYS       = 5;
    localparam int  ARRAY_SEED   = 3100;
    localparam int  PATTERNS     = 4;
    localparam int  SLOT_EDGES   = 22;
    localparam int  EDGE_LIMIT   = 100;
    localparam int  STOP_PERIODS = 3;

    // cases
    localparam int MODES        = 0;
    localparam int BACK_TO_BACK = 1;
    localparam int BUSY_START   = 2;
    localparam int INPUT_CHANGE = 3;
    localparam int RESET        = 4;
    localparam int STOP_HIGH    = 5;
    localparam int STOP_LOW     = 6;
    localparam int CASES        = 7;

    // ------------------------------------------------------------------------
    // clock, array and sequencer
    // ------------------------------------------------------------------------

    logic        clk           = 1'b0;
    logic        clkd          = 1'b1;
    logic        clock_running = 1'b1;
    real         delay_ns      = DELAY_MIN;
    logic        rst_n         = 1'b1;
    logic        start         = 1'b0;
    logic [63:0] act           = '0;
    logic [1:0]  abits         = '0;
    logic        wsum          = 1'b0;
    logic        wsigned       = 1'b0;
    logic [15:0] wwl           = '0;
    logic [3:0]  wbl           = '0;
    logic [3:0]  wblb          = '0;
    wire  [15:0] rows;
    wire  [4:0]  dac;
    wire  [3:0]  sel;
    wire  [31:0] result;
    wire         done;
    wire         cmp;

    always #(PERIOD_NS / 2) if (clock_running) clk = ~clk;

    // Transport delay, so that t_d can change between sequences.
    always @(clk) clkd <= #(delay_ns) ~clk;

    rocmac_array_model array (
        .clk  (clk),
        .rows (rows),
        .wwl  (wwl),
        .wbl  (wbl),
        .wblb (wblb),
        .dac  (dac),
        .sel  (sel),
        .cmp  (cmp)
    );

    seq_ctrl sequencer (
        .clk     (clkd),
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
    // tallies
    // ------------------------------------------------------------------------

    int failures = 0;
    int current_case = MODES;
    int sequences [CASES];
    int case_failures [CASES];
    int array_index = 0;
    int mismatched_columns = 0;
    int mismatched_off_mac = 0;

    task automatic slip(input string what);
        failures++;
        case_failures[current_case]++;
        $display("slip at %0.1f ns, array %0d: %s", $realtime, array_index, what);
    endtask

    // bits of activation k of every row
    function automatic logic [15:0] plane(input logic [63:0] activations, input int k);
        logic [15:0] bits;
        for (int r = 0; r < 16; r++)
            bits[r] = activations[4 * r + k];
        return bits;
    endfunction

    // ------------------------------------------------------------------------
    // protocol monitor
    // ------------------------------------------------------------------------

    // edge counts rising clkd since start was taken. Within each activation
    // bit's slot of 22 edges, edges 2 to 21 set the words of the four
    // columns and the slot's last edge registers column 3's last decision.
    logic        busy            = 1'b0;
    int          edge_index      = 0;
    int          width           = 1;
    logic [63:0] held_act;
    logic        held_wsum;
    logic        held_wsigned;
    logic [4:0]  partial;
    logic [31:0] column_result;
    logic [15:0] rows_expected   = '0;
    logic [4:0]  word_expected   = '0;
    logic [3:0]  sel_expected    = 4'b0001;
    logic [31:0] result_expected = '0;
    logic        done_expected   = 1'b0;
    logic        checking        = 1'b0;
    realtime     last_edge_ns    = 0.0;

    // Column c's result is held in bits 8c to 8c+7, as on the result port.
    function automatic logic [31:0] combine(input logic [31:0] results, input logic use_sum,
                                            input logic use_sign);
        int sum;
        if (!use_sum)
            return results;
        sum = int'(results[7:0]) + 2 * int'(results[15:8]) + 4 * int'(results[23:16])
            + (use_sign ? -8 : 8) * int'(results[31:24]);
        if (!use_sign && (sum < 0 || sum > 4095))
            $fatal(1, "unsigned weighted sum %0d outside 12 bits", sum);
        if (use_sign && (sum < -2048 || sum > 2047))
            $fatal(1, "signed weighted sum %0d outside 12 bits", sum);
        return use_sign ? {16'b0, 16'(sum)} : {16'b0, 4'b0, 12'(sum)};
    endfunction

    task automatic check_outputs(input string moment);
        if (rows !== rows_expected)
            slip($sformatf("rows %h after %s, expected %h", rows, moment, rows_expected));
        if (dac !== word_expected)
            slip($sformatf("dac %b after %s, expected %b", dac, moment, word_expected));
        if (sel !== sel_expected)
            slip($sformatf("sel %b after %s, expected %b", sel, moment, sel_expected));
        if ($countones(sel) != 1 || ^sel === 1'bx)
            slip($sformatf("sel %b after %s is not one column", sel, moment));
        if (done !== done_expected)
            slip($sformatf("done %b after %s, expected %b", done, moment, done_expected));
        if (result !== result_expected)
            slip($sformatf("result %h after %s, expected %h", result, moment, result_expected));
    endtask

    task automatic expect_reset();
        busy            = 1'b0;
        rows_expected   = '0;
        word_expected   = '0;
        sel_expected    = 4'b0001;
        result_expected = '0;
        done_expected   = 1'b0;
    endtask

    // Words, selects and rows expected after rising clkd number edge_index
    task automatic expect_slot_position();
        int slot;
        int position;
        int column;
        int bit_index;

        slot          = edge_index / SLOT_EDGES;
        position      = edge_index % SLOT_EDGES;
        rows_expected = plane(held_act, width - 1 - slot);
        if (position < 2) begin
            word_expected = '0;
            sel_expected  = 4'b0001;
        end else begin
            column        = (position - 2) / 5;
            bit_index     = 4 - (position - 2) % 5;
            word_expected = partial | ((5'd1 << bit_index) - 5'd1);
            sel_expected  = 4'b0001 << column;
        end
    endtask

    always @(posedge clkd) begin
        string      edge_name;
        logic [3:0] sel_before;
        logic       last_decision;
        logic       column_change;
        int         position;
        int         column;
        int         bit_index;

        last_edge_ns  = $realtime;
        sel_before    = sel;
        last_decision = 1'b0;
        column_change = 1'b0;
        if (rst_n !== 1'b1) begin
            edge_name = "rising clkd in reset";
            expect_reset();
        end else if (!busy) begin
            edge_name = "idle rising clkd";
            if (start === 1'b1) begin
                edge_name    = "rising clkd 0";
                busy         = 1'b1;
                edge_index   = 0;
                width        = abits + 1;
                held_act     = act;
                held_wsum    = wsum;
                held_wsigned = wsigned;
                partial      = '0;
                column_result = '0;
                done_expected = 1'b0;
                expect_slot_position();
            end
        end else begin
            // the decision on the word set at the previous edge
            position = edge_index % SLOT_EDGES;
            if (position >= 2) begin
                column    = (position - 2) / 5;
                bit_index = 4 - (position - 2) % 5;
                if (cmp === 1'b1)
                    partial[bit_index] = 1'b1;
                if (bit_index == 0) begin
                    column_result[8 * column +: 8] = 2 * column_result[8 * column +: 8] + partial;
                    partial               = '0;
                    last_decision         = 1'b1;
                    column_change         = column < 3;
                end
            end

            edge_index++;
            edge_name = $sformatf("rising clkd %0d", edge_index);
            if (edge_index == SLOT_EDGES * width) begin
                busy            = 1'b0;
                rows_expected   = '0;
                word_expected   = '0;
                sel_expected    = 4'b0001;
                done_expected   = 1'b1;
                result_expected = combine(column_result, held_wsum, held_wsigned);
            end else begin
                expect_slot_position();
            end
        end

        #1 if (checking) begin
            check_outputs(edge_name);
            if (sel !== sel_before && !last_decision)
                slip($sformatf("sel moved at %s, which registers no column's last decision", edge_name));
            if (column_change && dac !== 5'b01111)
                slip($sformatf("dac %b after %s, an idle edge between columns", dac, edge_name));
        end
    end

    always @(negedge rst_n) begin
        expect_reset();
        #1 if (checking) check_outputs("reset");
    end

    // Nonblocking updates land in the time step of the rising clkd, so any
    // other change of an output is a glitch or a missed edge.
    always @(rows, dac, sel, result, done)
        if (checking && rst_n === 1'b1 && $realtime != last_edge_ns)
            slip("outputs moved away from a rising clkd");

    // ------------------------------------------------------------------------
    // reference sums
    // ------------------------------------------------------------------------

    // successive-approximation search on the model's own currents
    function automatic logic [4:0] reference_code(input int column, input logic [15:0] active);
        real        node_ua;
        logic [4:0] code;
        logic [4:0] word;

        node_ua = array.column_current(column, active);
        code    = '0;
        for (int b = 4; b >= 0; b--) begin
            word = code | ((5'd1 << b) - 5'd1);
            if (node_ua > array.dac_current(word) + array.offset_ua())
                code[b] = 1'b1;
        end
        return code;
    endfunction

    // Column results of the exact MAC arithmetic and of the model's search
    // Column c's weights are held in bits 16c to 16c+15.
    task automatic reference_results(input logic [63:0] weights, input logic [63:0] activations,
                                     input int bits, output logic [31:0] exact,
                                     output logic [31:0] searched);
        logic [15:0] active;
        logic [15:0] conducting;
        logic [7:0]  exact_column;
        logic [7:0]  searched_column;
        for (int c = 0; c < 4; c++) begin
            exact_column    = '0;
            searched_column = '0;
            for (int k = bits - 1; k >= 0; k--) begin
                active          = plane(activations, k);
                conducting      = active & weights[16 * c +: 16];
                exact_column    = 2 * exact_column + $countones(conducting);
                searched_column = 2 * searched_column + reference_code(c, active);
            end
            exact[8 * c +: 8]    = exact_column;
            searched[8 * c +: 8] = searched_column;
        end
    endtask

    // ------------------------------------------------------------------------
    // weight and activation patterns
    // ------------------------------------------------------------------------

    integer pattern_seed = 53;

    function automatic logic [15:0] random_word();
        return 16'($random(pattern_seed));
    endfunction

    function automatic logic [63:0] random_activations();
        return {$random(pattern_seed), $random(pattern_seed)};
    endfunction

    // Pattern 0 fills every column, 1 fills column 3 alone (the most negative
    // signed sum), and the others are random.
    task automatic make_pattern(input int pattern, output logic [63:0] weights,
                                output logic [63:0] activations);
        case (pattern)
            0: begin
                weights     = '1;
                activations = '1;
            end
            1: begin
                weights     = {16'hffff, 48'b0};
                activations = '1;
            end
            default: begin
                weights     = random_activations();
                activations = random_activations();
            end
        endcase
    endtask

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------

    int serial = 0;

    // A row is written in all four columns at once, each from its own bit lines.
    task automatic write_weights(input logic [63:0] weights);
        for (int r = 0; r < 16; r++) begin
            for (int c = 0; c < 4; c++) begin
                wbl[c]  = weights[16 * c + r];
                wblb[c] = !weights[16 * c + r];
            end
            #5  wwl = 16'd1 << r;
            #20 wwl = '0;
            #5;
        end
        wbl  = '0;
        wblb = '0;
    endtask

    task automatic stop_clock(input logic level);
        if (level)
            @(posedge clk) #1;
        clock_running = 1'b0;
        #(STOP_PERIODS * PERIOD_NS) clock_running = 1'b1;
    endtask

    // One sequence, disturbed as its case says after rising clkd number
    // at_edge (0 for none). A chained sequence starts as soon as the
    // previous done has risen.
    task automatic run_sequence(input logic [63:0] weights, input logic [63:0] activations,
                            input int bits, input logic use_sum, input logic use_sign,
                            input int at_edge, input logic chained);
        logic [31:0] exact;
        logic [31:0] searched;
        logic [31:0] expected;
        int          edges;

        if (!chained) begin
            serial++;
            delay_ns = (serial % 2) ? DELAY_MAX : DELAY_MIN;
            write_weights(weights);
            @(posedge clk) #1;
        end
        act     = activations;
        abits   = 2'(bits - 1);
        wsum    = use_sum;
        wsigned = use_sign;
        start   = 1'b1;
        @(posedge clkd) #1 start = 1'b0;

        edges = 0;
        while (done !== 1'b1 && edges < EDGE_LIMIT) begin
            if (edges == at_edge) begin
                case (current_case)
                    BUSY_START:
                        start = 1'b1;
                    INPUT_CHANGE: begin
                        act     = ~activations;
                        abits   = 2'(bits);
                        wsum    = !use_sum;
                        wsigned = !use_sign;
                    end
                    STOP_HIGH:
                        stop_clock(1'b1);
                    STOP_LOW:
                        stop_clock(1'b0);
                    RESET: begin
                        #30 rst_n = 1'b0;
                        @(posedge clkd) #30 rst_n = 1'b1;
                        sequences[current_case]++;
                        return;
                    end
                    default: ;
                endcase
            end
            @(posedge clkd) #1;
            start = 1'b0;
            edges++;
        end
        sequences[current_case]++;

        if (done !== 1'b1) begin
            slip($sformatf("no done within %0d rising clkd, %0d-bit activations", EDGE_LIMIT, bits));
            return;
        end
        if (edges != SLOT_EDGES * bits)
            slip($sformatf("%0d periods from start to done with %0d-bit activations, expected %0d",
                           edges, bits, SLOT_EDGES * bits));

        reference_results(weights, activations, bits, exact, searched);
        expected = combine(searched, use_sum, use_sign);
        if (result !== expected)
            slip($sformatf("result %h, reference %h (%0d-bit, wsum %b, wsigned %b)",
                           result, expected, bits, use_sum, use_sign));
        for (int c = 0; c < 4; c++) begin
            if (array_index == 0 && searched[8 * c +: 8] !== exact[8 * c +: 8])
                slip($sformatf("nominal column %0d searches %0d against MAC sum %0d",
                               c, searched[8 * c +: 8], exact[8 * c +: 8]));
            if (array_index > 0) begin
                mismatched_columns++;
                if (searched[8 * c +: 8] !== exact[8 * c +: 8])
                    mismatched_off_mac++;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // sequence of cases
    // ------------------------------------------------------------------------

    initial begin
        #(1000 * 1000 * PERIOD_NS);
        $display("slip: the bench ran past its time limit");
        $fatal(1, "time limit");
    end

    initial begin
        logic [63:0] weights;
        logic [63:0] activations;
        int          bits;
        int          mode;
        int          disturb_edges [10];

        disturb_edges = '{1, 2, 3, 6, 7, 8, 21, 22, 24, 45};

        // power-up reset, falling after time zero
        checking = 1'b1;
        #5 rst_n = 1'b0;
        @(posedge clkd) #30 rst_n = 1'b1;

        for (array_index = 0; array_index < ARRAYS; array_index++) begin
            if (array_index == 0)
                array.nominal();
            else
                array.draw(ARRAY_SEED + 10 * array_index);

            // every mode, then a chained sequence in the next mode
            for (mode = 0; mode < 16; mode++) begin
                bits = 1 + mode % 4;
                for (int pattern = 0; pattern < PATTERNS; pattern++) begin
                    make_pattern(pattern, weights, activations);
                    current_case = MODES;
                    run_sequence(weights, activations, bits, mode[2], mode[3], 0, 1'b0);
                    if (pattern == PATTERNS - 1) begin
                        current_case = BACK_TO_BACK;
                        run_sequence(weights, random_activations(), 1 + (mode + 1) % 4,
                                 !mode[2], mode[3], 0, 1'b1);
                    end
                end
            end

            // disturbances after chosen rising clkd of 1- and 4-bit sequences,
            // on the nominal array
            for (int e = 0; e < 10 && array_index == 0; e++) begin
                for (bits = 1; bits <= 4; bits += 3) begin
                    if (disturb_edges[e] >= SLOT_EDGES * bits)
                        continue;
                    make_pattern(2, weights, activations);
                    mode = e % 4;

                    current_case = BUSY_START;
                    run_sequence(weights, activations, bits, mode[0], mode[1], disturb_edges[e], 1'b0);

                    current_case = INPUT_CHANGE;
                    run_sequence(weights, activations, bits, mode[0], mode[1], disturb_edges[e], 1'b0);

                    current_case = RESET;
                    run_sequence(weights, activations, bits, mode[0], mode[1], disturb_edges[e], 1'b0);
                    current_case = MODES;
                    run_sequence(weights, activations, bits, mode[0], mode[1], 0, 1'b0);

                    current_case = STOP_HIGH;
                    run_sequence(weights, activations, bits, mode[0], mode[1], disturb_edges[e], 1'b0);

                    current_case = STOP_LOW;
                    run_sequence(weights, activations, bits, mode[0], mode[1], disturb_edges[e], 1'b0);
                end
            end
        end

        // summary
        $display("case              sequences  failures");
        $display("every mode        %9d  %8d", sequences[MODES], case_failures[MODES]);
        $display("back to back      %9d  %8d", sequences[BACK_TO_BACK], case_failures[BACK_TO_BACK]);
        $display("start while busy  %9d  %8d", sequences[BUSY_START], case_failures[BUSY_START]);
        $display("inputs changed    %9d  %8d", sequences[INPUT_CHANGE], case_failures[INPUT_CHANGE]);
        $display("reset             %9d  %8d", sequences[RESET], case_failures[RESET]);
        $display("clock held high   %9d  %8d", sequences[STOP_HIGH], case_failures[STOP_HIGH]);
        $display("clock held low    %9d  %8d", sequences[STOP_LOW], case_failures[STOP_LOW]);
        $display("mismatched arrays: %0d of %0d column results differ from the MAC sum, for information",
                 mismatched_off_mac, mismatched_columns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
