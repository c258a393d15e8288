// Trim search against fifteen behavioural comparators, cases from +cases=FILE
`timescale 1ns / 10ps

module tb_trim_search;

    localparam int NOMINAL_HALF_STEP_UV = 4000;
    localparam int LSB_UV               = 75000;
    localparam int SETTLE_GUARD         = 16;
    localparam int HOLD_CYCLES          = 8;
    localparam int TIMEOUT_CYCLES       = 5000;

    localparam int NORMAL         = 0;
    localparam int STUCK_HIGH     = 1;
    localparam int STUCK_LOW      = 2;
    localparam int UNKNOWN        = 3;
    localparam int WRONG_THIRD    = 4;
    localparam int UNKNOWN_THIRD  = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [14:0] d = '0;
    logic [3:0]  force_index;
    logic        force_valid;
    logic [59:0] trim_code;
    logic        busy;
    logic        done;
    logic [14:0] out_of_range;
    logic [14:0] unknown;

    vq_trim_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .d(d),
        .force_index(force_index), .force_valid(force_valid), .trim_code(trim_code),
        .busy(busy), .done(done), .out_of_range(out_of_range), .unknown(unknown)
    );

    // 250 MHz refresh clock
    always #2 clk = ~clk;

    int mode[15];
    int offset_uv[15];
    int step_uv[15];
    int expected_code[15];
    int expected_range[15];
    int expected_unknown[15];

    // forced input and its settling
    // The named comparator reads X for its first 16 refreshes, while the
    // forced level settles, so a search that reads early shows up as an
    // unknown flag.
    int         refresh = 0;
    int         named_cycles = 0;
    logic [3:0] named = 4'd15;

    always @(posedge clk) begin
        refresh      <= refresh + 1;
        named        <= force_valid ? force_index : 4'd15;
        named_cycles <= force_valid && force_index == named ? named_cycles + 1 : 0;
    end

    function automatic logic decision(int index);
        int   code;
        int   twice_level;
        int   twice_threshold;
        logic value;

        code            = trim_code[4*index +: 4];
        twice_threshold = 2 * (index - 7) * LSB_UV + 2 * offset_uv[index] + (2 * code - 15) * step_uv[index];
        if (force_valid)
            twice_level = 2 * (int'(force_index) - 7) * LSB_UV + 2 * NOMINAL_HALF_STEP_UV;
        else
            twice_level = -16 * LSB_UV;
        value = twice_level > twice_threshold;

        if (force_valid && index == force_index && named_cycles < SETTLE_GUARD)
            return 1'bx;
        case (mode[index])
            STUCK_HIGH:    return 1'b1;
            STUCK_LOW:     return 1'b0;
            UNKNOWN:       return 1'bx;
            WRONG_THIRD:   return refresh % 3 == 0 ? !value : value;
            UNKNOWN_THIRD: return refresh % 3 == 0 ? 1'bx : value;
            default:       return value;
        endcase
    endfunction

    // comparators decide on a 1 GHz clock that is not aligned to clk
    logic decide = 1'b0;

    initial begin
        #0.37;
        forever begin
            decide = 1'b1;
            #0.5;
            decide = 1'b0;
            #0.5;
        end
    end

    always @(posedge decide)
        for (int index = 0; index < 15; index++)
            d[index] <= decision(index);

    // order in which comparators are named
    int expected_name = 0;
    int order_errors = 0;
    logic [3:0] last_name = '0;
    logic was_valid = 1'b0;

    always @(posedge clk) begin
        was_valid <= force_valid;
        if (force_valid && (!was_valid || force_index != last_name)) begin
            if (force_index != expected_name) begin
                $display("mismatch: comparator %0d named where %0d was due", force_index, expected_name);
                order_errors <= order_errors + 1;
            end
            expected_name <= force_index + 1;
        end
        if (force_valid)
            last_name <= force_index;
        if (start)
            expected_name <= 0;
    end

    // searches
    int file;
    int searches;
    int checks = 0;
    int mismatches = 0;
    string cases;

    task automatic read_cases(int search);
        for (int index = 0; index < 15; index++) begin
            if ($fscanf(file, "%d %d %d %d %d %d", mode[index], offset_uv[index], step_uv[index],
                        expected_code[index], expected_range[index], expected_unknown[index]) != 6) begin
                $display("error: case file ends in search %0d at comparator %0d", search, index);
                $finish;
            end
        end
    endtask

    task automatic run_search(int search);
        int cycles;
        logic [59:0] held;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end

        // a search that never ends fails every comparator
        if (!done) begin
            for (int index = 0; index < 15; index++) begin
                $display("mismatch: search %0d comparator %0d: no done after %0d cycles", search, index, cycles);
                checks++;
                mismatches++;
            end
        end else begin
            if (busy || force_valid) begin
                $display("mismatch: search %0d still busy at done", search);
                mismatches++;
            end

            held = trim_code;
            repeat (HOLD_CYCLES) @(posedge clk);
            if (trim_code !== held || !done) begin
                $display("mismatch: search %0d does not hold its codes after done", search);
                mismatches++;
            end

            for (int index = 0; index < 15; index++) begin
                logic [3:0] code;
                code = trim_code[4*index +: 4];
                checks++;
                if (code !== 4'(expected_code[index]) || out_of_range[index] !== 1'(expected_range[index])
                        || unknown[index] !== 1'(expected_unknown[index])) begin
                    $display("mismatch: search %0d comparator %0d mode %0d offset %0d uV step %0d uV: code %0d out_of_range %b unknown %b, expected %0d %0d %0d",
                             search, index, mode[index], offset_uv[index], step_uv[index], code, out_of_range[index],
                             unknown[index], expected_code[index], expected_range[index], expected_unknown[index]);
                    mismatches++;
                end
            end
        end
    endtask

    initial begin
        for (int index = 0; index < 15; index++) begin
            mode[index]      = NORMAL;
            offset_uv[index] = 0;
            step_uv[index]   = 8000;
        end
        if (!$value$plusargs("cases=%s", cases)) begin
            $display("error: no +cases=FILE");
            $finish;
        end
        file = $fopen(cases, "r");
        if (file == 0) begin
            $display("error: cannot open %s", cases);
            $finish;
        end
        if ($fscanf(file, "%d", searches) != 1 || searches < 1) begin
            $display("error: no search count in %s", cases);
            $finish;
        end

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        for (int search = 0; search < searches; search++) begin
            read_cases(search);
            run_search(search);
        end
        $fclose(file);

        $display("tb searches %0d", searches);
        $display("tb checks %0d", checks);
        $display("tb mismatches %0d", mismatches + order_errors);
        $finish;
    end

endmodule
