// PRBS7 checker (x^7 + x^6 + 1) on the data word, bit 0 the oldest. After a restart it seeds its
// reference once from the first word and then runs free, so a flipped bit costs one error, and a word
// with no ones or no zeros costs one more, so an all-zero stream never passes. During training the same
// reference, once its first eight words show at most 48 errors (a reference out of step gets half of
// the 256 bits wrong), stands in for the data decisions, and it seeds again until then.
module prbs7_check
    import common_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        acquire,
    input  logic [31:0] word,
    output logic [31:0] predicted,
    output logic        locked,
    output logic        seeded,
    output logic [15:0] errors,
    output logic [15:0] words
);
    logic [6:0]  reference;
    logic [5:0]  wrong;
    logic        flat;

    // next 32 bits from the last seven, b[n] = b[n-7] ^ b[n-6]
    always_comb begin
        logic [38:0] sequence_bits;
        sequence_bits[6:0] = reference;
        for (int n = 7; n < 39; n++)
            sequence_bits[n] = sequence_bits[n - 7] ^ sequence_bits[n - 6];
        predicted = sequence_bits[38:7];
        wrong = ones32(predicted ^ word);
        flat = (word == 32'h0) || (word == 32'hffff_ffff);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            seeded    <= 1'b0;
            locked    <= 1'b0;
            reference <= '0;
            errors    <= '0;
            words     <= '0;
        end else if (restart || (acquire && seeded && !locked && words == 16'd8 && errors > 16'd48)) begin
            seeded    <= 1'b0;
            locked    <= 1'b0;
            errors    <= '0;
            words     <= '0;
        end else if (!seeded) begin
            seeded    <= 1'b1;
            reference <= word[31:25];
        end else begin
            logic [16:0] sum;
            reference <= predicted[31:25];
            if (acquire && words == 16'd8 && errors <= 16'd48)
                locked <= 1'b1;
            if (words != 16'hffff)
                words <= words + 16'd1;
            // the count stops at its top
            sum    = 17'(errors) + 17'(wrong) + 17'(flat);
            errors <= sum[16] ? 16'hffff : sum[15:0];
        end
endmodule
