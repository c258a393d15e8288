// Output bits of vq_trim_search left unknown by reset, before any start
`timescale 1ns / 10ps

module tb_reset;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [14:0] d = 'x;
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

    always #2 clk = ~clk;

    // every output, unknown bits collected over all samples
    logic [96:0] outputs;
    logic [96:0] seen_unknown = '0;
    int          samples = 0;

    assign outputs = {force_index, force_valid, trim_code, busy, done, out_of_range, unknown};

    task automatic sample;
        for (int position = 0; position < $bits(outputs); position++)
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
                seen_unknown[position] = 1'b1;
        samples++;
    endtask

    // D stays X throughout, so nothing on it may reach an output before start
    initial begin
        #1.1 rst_n = 1'b0;
        #0.5 sample;
        repeat (2) @(posedge clk);
        #0.5 sample;
        @(negedge clk) rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #0.5 sample;
        end
        $display("samples %0d", samples);
        $display("reset_unknowns = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
