// Production trim search of the fifteen comparators, run on the tester side.
// After start we name each comparator in turn on force_index, let the forced
// input settle for SETTLE refreshes, then set its 4-bit code from the MSB,
// keeping a bit when D reads 1 in a majority of READS reads. A search that
// ends at code 0 or 15 still asking to go further is flagged out of range, an
// unknown D is flagged as a failure, and the codes are held after done.

`timescale 1ns / 1ps

module vq_trim_search #(
    parameter int SETTLE         = 16,
    parameter int REFRESH_CYCLES = 1,
    parameter int TRIAL_WAIT     = 1,
    parameter int READS          = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [14:0] d,
    output logic [3:0]  force_index,
    output logic        force_valid,
    output logic [59:0] trim_code,
    output logic        busy,
    output logic        done,
    output logic [14:0] out_of_range,
    output logic [14:0] unknown
);

    localparam int COMPARATORS  = 15;
    localparam int LAST         = COMPARATORS - 1;
    localparam int SYNC_STAGES  = 2;
    localparam int SETTLE_COUNT = SETTLE * REFRESH_CYCLES;
    localparam int WAIT_COUNT   = TRIAL_WAIT + SYNC_STAGES;
    localparam int LONGEST      = SETTLE_COUNT > WAIT_COUNT ? SETTLE_COUNT : WAIT_COUNT;
    localparam int COUNT_BITS   = $clog2(LONGEST + 1);
    localparam int READ_BITS    = $clog2(READS + 1);

    typedef enum logic [1:0] {IDLE, SETTLING, WAITING, READING} state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [READ_BITS-1:0]  reads_done;
    logic [READ_BITS-1:0]  ones;
    logic                  unknown_seen;
    logic [3:0]            bit_mask;
    logic [3:0]            trial;
    logic [14:0][3:0]      codes;

    // synchroniser
    logic [14:0] d_meta;
    logic [14:0] d_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            d_meta <= '0;
            d_sync <= '0;
        end else begin
            d_meta <= d;
            d_sync <= d_meta;
        end

    // vote of the current read
    // In simulation an X or Z on D is no vote and marks the comparator. In
    // silicon D is always 0 or 1, so synthesis folds read_unknown to 0 and
    // unknown stays low.
    logic selected;
    logic read_one;
    logic read_unknown;
    logic [READ_BITS-1:0] ones_next;
    logic unknown_next;
    logic keep;
    logic [3:0] kept;
    logic last_read;

    assign selected     = d_sync[force_index];
    assign read_one     = selected === 1'b1;
    assign read_unknown = selected !== 1'b0 && selected !== 1'b1;
    assign ones_next    = ones + READ_BITS'(read_one);
    assign unknown_next = unknown_seen | read_unknown;
    assign keep         = 32'(ones_next) * 2 > READS;
    assign kept         = keep ? trial : trial & ~bit_mask;
    assign last_read    = 32'(reads_done) == READS - 1;

    // search
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            count        <= '0;
            reads_done   <= '0;
            ones         <= '0;
            unknown_seen <= 1'b0;
            bit_mask     <= 4'b1000;
            trial        <= 4'b1000;
            codes        <= '0;
            force_index  <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            out_of_range <= '0;
            unknown      <= '0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        codes        <= '0;
                        out_of_range <= '0;
                        unknown      <= '0;
                        force_index  <= '0;
                        count        <= COUNT_BITS'(SETTLE_COUNT - 1);
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        state        <= SETTLING;
                    end

                SETTLING:
                    if (count == 0) begin
                        bit_mask           <= 4'b1000;
                        trial              <= 4'b1000;
                        codes[force_index] <= 4'b1000;
                        unknown_seen       <= 1'b0;
                        count              <= COUNT_BITS'(WAIT_COUNT - 1);
                        state              <= WAITING;
                    end else begin
                        count <= count - 1'b1;
                    end

                WAITING:
                    if (count == 0) begin
                        reads_done <= '0;
                        ones       <= '0;
                        state      <= READING;
                    end else begin
                        count <= count - 1'b1;
                    end

                READING:
                    if (!last_read) begin
                        reads_done   <= reads_done + 1'b1;
                        ones         <= ones_next;
                        unknown_seen <= unknown_next;
                    end else if (bit_mask != 4'b0001) begin
                        bit_mask           <= bit_mask >> 1;
                        trial              <= kept | bit_mask >> 1;
                        codes[force_index] <= kept | bit_mask >> 1;
                        unknown_seen       <= unknown_next;
                        count              <= COUNT_BITS'(WAIT_COUNT - 1);
                        state              <= WAITING;
                    end else begin
                        // a last majority of 1 at code 15, or of 0 at code 0, asks for a code beyond the range
                        codes[force_index]        <= kept;
                        out_of_range[force_index] <= (kept == 4'd15 && keep) || (kept == 4'd0 && !keep);
                        unknown[force_index]      <= unknown_next;
                        if (force_index == 4'(LAST)) begin
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            force_index <= force_index + 1'b1;
                            count       <= COUNT_BITS'(SETTLE_COUNT - 1);
                            state       <= SETTLING;
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end

    assign force_valid = busy;
    assign trim_code   = codes;

endmodule
