// The only logic on ck2g. At each rising edge it takes the eight decisions that des_1to4 launched on
// the falling edge, oldest first, and a two-bit count packs four such bytes into a 32-bit data word
// and a 32-bit error word (bit 0 the oldest, even bits from half 0). The count's high bit, copied in a
// register of its own, is the word clock, and the words load as the count wraps, two ck2g cycles
// before the word clock rises.
module rx_gearbox (
    input  logic        ck2g,
    input  logic        rst_n,
    input  logic [3:0]  q0,
    input  logic [3:0]  r0,
    input  logic [3:0]  q1,
    input  logic [3:0]  r1,
    output logic        ck_word,
    output logic [31:0] data_word,
    output logic [31:0] error_word
);
    logic [1:0]  reset_sync;
    logic [1:0]  count;
    logic        word_clock;
    logic [23:0] data_shift;
    logic [23:0] error_shift;
    logic [7:0]  data_byte;
    logic [7:0]  error_byte;

    assign data_byte  = {q1[3], q0[3], q1[2], q0[2], q1[1], q0[1], q1[0], q0[0]};
    assign error_byte = {r1[3], r0[3], r1[2], r0[2], r1[1], r0[1], r1[0], r0[0]};

    // reset asserts at once and lets go on ck2g
    always_ff @(posedge ck2g or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    // The shift registers run free and need no reset, because three bytes fill them before the first
    // word loads.
    always_ff @(posedge ck2g) begin
        data_shift  <= {data_byte, data_shift[23:8]};
        error_shift <= {error_byte, error_shift[23:8]};
    end

    always_ff @(posedge ck2g or negedge rst_n)
        if (!rst_n) begin
            count       <= 2'd0;
            data_word   <= '0;
            error_word  <= '0;
        end else if (reset_sync[1]) begin
            count <= count + 2'd1;
            if (count == 2'd3) begin
                data_word  <= {data_byte, data_shift};
                error_word <= {error_byte, error_shift};
            end
        end

    // The word clock is a copy of count[1] in a register of its own, so that its net drives the clock
    // tree and the port alone. count is 0 until it runs, so the copy needs no enable.
    always_ff @(posedge ck2g or negedge rst_n)
        if (!rst_n) word_clock <= 1'b0;
        else        word_clock <= count[1] ^ count[0];

    assign ck_word = word_clock;
endmodule
