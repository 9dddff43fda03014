// Training sequencer. A start runs offset calibration (summer and slicers with every weight at zero,
// then all trims together with the cursor tap alone), LMS on the positive level, the median +1 and -1
// levels with a shift of all four slicer trims by their midpoint, the eye-opening search, the levels and
// shift again, a short level pass and a PRBS check. Each phase has a time-out in word cycles, and a
// failure stops the sequence with that phase named in the status.
module train_seq
    import common_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        skip_cal,
    input  logic        skip_search,
    input  logic        final_taps,
    input  logic [2:0]  cursor_tap,
    input  logic [2:0]  sampled_tap,
    input  logic [4:0]  cursor_code,
    input  logic [7:0]  trim_ratio,
    input  logic [15:0] timeout_cal,
    input  logic [15:0] lms_words,
    input  logic [15:0] timeout_lms,
    input  logic [15:0] timeout_search,
    input  logic [15:0] timeout_level,
    input  logic [15:0] check_words,
    input  logic [15:0] timeout_check,
    input  logic [CODE_BUS-1:0] codes,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        adapt_done,
    input  logic        check_seeded,
    input  logic [15:0] check_errors,
    input  logic [15:0] check_count,
    output logic        run_cal_summer,
    output logic        run_cal_slicers,
    output logic        run_cal_cursor,
    output logic        run_lms,
    output logic        run_level,
    output logic        run_search,
    output logic        level_negative,
    output logic        adapt_taps,
    output logic        hold_weights,
    output logic        hold_others,
    output logic        check_restart,
    output logic        acquire,
    output logic [CODES-1:0]    code_we,
    output logic [CODE_BUS-1:0] code_out,
    output logic [15:0] status,
    output logic [6:0]  level_pos,
    output logic [6:0]  level_neg,
    output logic [15:0] word_count
);
    localparam logic [3:0] IDLE = 4'd0, CAL_SUMMER = 4'd1, CAL_SLICERS = 4'd2, LMS = 4'd3, SEARCH = 4'd4,
        LEVEL_POS = 4'd5, LEVEL_NEG = 4'd6, TRIM_SHIFT = 4'd7, FINAL = 4'd8, CHECK = 4'd9, DONE = 4'd10,
        CAL_CURSOR = 4'd11;

    logic [15:0] phase_words;
    logic [15:0] limit;
    logic [3:0]  failed;
    logic        entering;
    logic        busy;
    logic        searched;
    logic [3:0]  phase;
    logic        write_cursor, write_sampled, write_negative, write_shift, write_trim;
    logic signed [CODE_BITS-1:0] sampled_code;
    logic signed [16:0] product;
    logic [4:0]  product_bits;
    logic signed [7:0] midpoint_twice;
    logic signed [8:0] shift;
    logic signed [9:0] shifted;

    always_comb
        case (phase)
            CAL_SUMMER, CAL_SLICERS,
            CAL_CURSOR:                  limit = timeout_cal;
            LMS:                         limit = timeout_lms;
            SEARCH:                      limit = timeout_search;
            LEVEL_POS, LEVEL_NEG, FINAL: limit = timeout_level;
            CHECK:                       limit = timeout_check;
            default:                     limit = 16'hffff;
        endcase

    assign busy            = phase != IDLE && phase != DONE;
    assign run_cal_summer  = phase == CAL_SUMMER && !entering;
    assign run_cal_slicers = phase == CAL_SLICERS && !entering;
    assign run_cal_cursor  = phase == CAL_CURSOR && !entering;
    assign run_lms         = phase == LMS && !entering;
    assign run_search      = phase == SEARCH && !entering;
    assign run_level       = (phase == LEVEL_POS || phase == LEVEL_NEG || phase == FINAL) && !entering;
    assign level_negative  = phase == LEVEL_NEG;
    assign adapt_taps      = phase == LMS || (phase == FINAL && final_taps);
    assign hold_weights    = phase == CAL_SUMMER || phase == CAL_SLICERS;
    assign hold_others     = phase == CAL_CURSOR;
    assign acquire         = phase >= LMS && phase <= FINAL;
    assign status          = {5'd0, failed != 4'd0, phase == DONE, busy, failed, phase};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase         <= IDLE;
            failed        <= '0;
            entering      <= 1'b0;
            phase_words   <= '0;
            word_count    <= '0;
            check_restart <= 1'b0;
            write_cursor   <= 1'b0;
            write_sampled  <= 1'b0;
            write_negative <= 1'b0;
            write_shift    <= 1'b0;
            write_trim     <= 1'b0;
            product        <= '0;
            product_bits   <= '0;
            level_pos     <= '0;
            level_neg     <= '0;
            searched      <= 1'b0;
        end else begin
            write_cursor   <= 1'b0;
            write_sampled  <= 1'b0;
            write_negative <= 1'b0;
            write_shift    <= 1'b0;
            write_trim     <= 1'b0;
            check_restart  <= 1'b0;
            entering       <= 1'b0;
            if (busy && word_count != 16'hffff)
                word_count <= word_count + 16'd1;
            phase_words <= phase_words + 16'd1;

            if (start) begin
                failed      <= '0;
                word_count  <= '0;
                phase_words <= '0;
                entering    <= 1'b1;
                phase       <= skip_cal ? LMS : CAL_SUMMER;
                searched    <= skip_search;
            end else if (busy && phase_words >= limit) begin
                failed <= phase;
                phase  <= IDLE;
            end else if (entering) begin
                // the phase's own set-up, one word before its engine runs
                case (phase)
                    CAL_CURSOR:
                        write_cursor <= 1'b1;
                    // With the cursor alone the decisions fall halfway between two bits when the sampled
                    // tap is another, and the checker can lock onto the pattern a bit off. A sampled
                    // tap at zero starts at half the cursor's code made even. At the cursor's own code
                    // the post-cursor that LMS cancels needs w2 past its end stop, and the even start
                    // keeps the search's steps of two short of the end stop.
                    LMS: begin
                        write_cursor  <= 1'b1;
                        write_sampled <= sampled_tap != cursor_tap && sampled_code == '0;
                        check_restart <= 1'b1;
                    end
                    // the threshold's sign bit turns over
                    LEVEL_NEG:
                        write_negative <= 1'b1;
                    TRIM_SHIFT: begin
                        product      <= '0;
                        product_bits <= '0;
                    end
                    CHECK:
                        check_restart <= 1'b1;
                    default: ;
                endcase
            end else
                case (phase)
                    CAL_SUMMER, CAL_SLICERS, CAL_CURSOR:
                        if (cal_fail) begin
                            failed <= phase;
                            phase  <= IDLE;
                        end else if (cal_done)
                            next(phase == CAL_SUMMER ? CAL_SLICERS : phase == CAL_SLICERS ? CAL_CURSOR : LMS);
                    LMS:
                        if (phase_words >= lms_words) next(LEVEL_POS);
                    SEARCH:
                        if (adapt_done) begin
                            searched <= 1'b1;
                            next(LEVEL_POS);
                        end
                    LEVEL_POS:
                        if (adapt_done) begin
                            level_pos <= 7'(code_of(codes, THRESHOLD));
                            next(LEVEL_NEG);
                        end
                    LEVEL_NEG:
                        if (adapt_done) begin
                            level_neg <= 7'(code_of(codes, THRESHOLD));
                            next(TRIM_SHIFT);
                        end
                    // The product takes one ratio bit a word, most significant first. Then the trims move one
                    // every other word, and a trim that would pass its end stop fails the phase, whatever
                    // the trims before it did.
                    TRIM_SHIFT:
                        if (product_bits < 5'd8) begin
                            logic ratio_bit;
                            ratio_bit     = trim_ratio[3'd7 - 3'(product_bits)];
                            product      <= (product <<< 1) + (ratio_bit ? 17'(midpoint_twice) : 17'sd0);
                            product_bits <= product_bits + 5'd1;
                        end else if (product_bits < 5'd16) begin
                            if (!product_bits[0] && (shifted > 10'sd127 || shifted < -10'sd127)) begin
                                failed <= phase;
                                phase  <= IDLE;
                            end else begin
                                write_trim   <= !product_bits[0];
                                product_bits <= product_bits + 5'd1;
                            end
                        end else begin
                            write_shift <= 1'b1;
                            next(searched ? FINAL : SEARCH);
                        end
                    FINAL:
                        if (adapt_done) next(CHECK);
                    CHECK:
                        // the restart takes two words to reach the checker's counts
                        if (phase_words >= 16'd4 && check_seeded && check_count >= check_words) begin
                            if (check_errors != 16'd0) begin
                                failed <= phase;
                                phase  <= IDLE;
                            end else
                                next(DONE);
                        end
                    default: ;
                endcase
        end

    // Slicer-trim shift: the midpoint in threshold codes times slicer-trim codes per threshold code (in
    // sixteenths), rounded
    assign midpoint_twice = 8'($signed(level_pos)) + 8'($signed(level_neg));
    assign shift = 9'((product + 17'sd16) >>> 5);

    always_comb begin
        logic signed [CODE_BITS-1:0] trim;
        case (product_bits[2:1])
            2'd0:    trim = code_of(codes, FIRST_SLICER);
            2'd1:    trim = code_of(codes, FIRST_SLICER + 1);
            2'd2:    trim = code_of(codes, FIRST_SLICER + 2);
            default: trim = code_of(codes, FIRST_SLICER + 3);
        endcase
        shifted = 10'(trim) - 10'(shift);
    end

    always_comb
        case (sampled_tap)
            3'd0:    sampled_code = code_of(codes, FIRST_WEIGHT);
            3'd1:    sampled_code = code_of(codes, FIRST_WEIGHT + 1);
            3'd2:    sampled_code = code_of(codes, FIRST_WEIGHT + 2);
            3'd3:    sampled_code = code_of(codes, FIRST_WEIGHT + 3);
            default: sampled_code = code_of(codes, FIRST_WEIGHT + 4);
        endcase

    // writes go out the cycle after their decision
    always_comb begin
        code_we  = '0;
        code_out = '0;
        for (int k = 0; k < 5; k++) begin
            code_we[1 + k] = (write_cursor && cursor_tap == 3'(k)) || (write_sampled && sampled_tap == 3'(k));
            code_out[CODE_BITS * (1 + k) +: CODE_BITS] = (write_sampled && sampled_tap == 3'(k))
                                                       ? CODE_BITS'({cursor_code[4:2], 1'b0})
                                                       : CODE_BITS'(cursor_code);
        end
        code_we[THRESHOLD] = write_negative || write_shift;
        code_out[CODE_BITS * THRESHOLD +: CODE_BITS] = write_negative ? CODE_BITS'(-$signed(level_pos))
                                     : CODE_BITS'(7'((8'($signed(level_pos)) - 8'($signed(level_neg))) >>> 1));
        for (int i = 0; i < 4; i++) begin
            code_we[FIRST_SLICER + i] = write_trim && product_bits[2:1] == 2'(i);
            code_out[CODE_BITS * (FIRST_SLICER + i) +: CODE_BITS] = CODE_BITS'(shifted);
        end
    end

    task automatic next(input logic [3:0] following);
        phase       <= following;
        phase_words <= '0;
        entering    <= 1'b1;
    endtask
endmodule
