// Receiver slice logic. rx_gearbox runs on ck2g and makes the word clock, a divide-by-4 of it, and
// everything else runs on the word clock: the register block that drives every code of the slice,
// offset calibration, LMS and the eye-opening search, the training sequencer and the PRBS7 checker.
// Codes leave as sign and magnitude with the sign bit high for a positive value (zero included).
module pufir_logic
    import common_pkg::*;
(
    input  logic        ck2g,
    input  logic        rst_n,

    // from des_1to4, launched on the falling edge of ck2g
    input  logic [3:0]  q0,
    input  logic [3:0]  r0,
    input  logic [3:0]  q1,
    input  logic [3:0]  r1,

    // word clock and received words
    output logic        ck_word,
    output logic [31:0] rx_data,
    output logic [31:0] rx_error,

    // register bus, word clock
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_wen,
    output logic [15:0] reg_rdata,

    // training state
    output logic        train_busy,
    output logic        train_done,
    output logic        train_fail,

    // codes of the slice
    output logic [3:0]  dt,
    output logic        w0s, w1s, w2s, w3s, w4s,
    output logic [4:0]  w0b, w1b, w2b, w3b, w4b,
    output logic [6:0]  st,
    output logic        ths,
    output logic [5:0]  thb,
    output logic [7:0]  sd0t,
    output logic [7:0]  se0t,
    output logic [7:0]  sd1t,
    output logic [7:0]  se1t
);
    logic [1:0]  reset_sync;
    logic        word_rst_n;
    logic [CODE_BUS-1:0] codes, code_in, cal_out, adapt_out, seq_out;
    logic [CODES-1:0]    code_we, cal_we, adapt_we, seq_we;
    logic        start, skip_cal, skip_search, final_taps, bus_restart;
    logic [2:0]  cursor_tap, sampled_tap, lms_step, search_step, search_passes;
    logic [4:0]  cursor_code;
    logic [3:0]  tap_decimation, level_decimation, leak_shift;
    logic [7:0]  search_window, trim_ratio;
    logic [15:0] timeout_cal, lms_words, timeout_lms, timeout_search, timeout_level;
    logic [15:0] check_words, timeout_check;
    logic [15:0] status, sequence_status, prbs_errors, prbs_words, search_steps, word_count;
    logic [6:0]  level_pos, level_neg;
    logic        run_cal_summer, run_cal_slicers, run_cal_cursor, run_lms, run_level, run_search;
    logic        level_negative, adapt_taps, hold_weights, hold_others, check_restart, acquire;
    logic        cal_done, cal_fail, end_stop, adapt_done, seeded, locked;
    logic [31:0] predicted, training_data, data_word, error_word;
    logic [CODE_BITS-1:0] weight_out [5];
    logic [CODE_BITS-1:0] summer_out, threshold_out;

    rx_gearbox gearbox (
        .ck2g, .rst_n, .q0, .r0, .q1, .r1, .ck_word, .data_word(rx_data), .error_word(rx_error)
    );

    // word-clock reset asserts at once and lets go on ck_word
    always_ff @(posedge ck_word or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    assign word_rst_n = reset_sync[1];

    // The engines take the words a word cycle late, from registers on ck_word, because the gearbox
    // loads them only two ck2g cycles before the word clock rises.
    always_ff @(posedge ck_word or negedge word_rst_n)
        if (!word_rst_n) begin
            data_word  <= '0;
            error_word <= '0;
        end else begin
            data_word  <= rx_data;
            error_word <= rx_error;
        end

    // engine writes, the sequencer first
    always_comb
        for (int i = 0; i < CODES; i++)
            code_in[CODE_BITS * i +: CODE_BITS] = seq_we[i] ? seq_out[CODE_BITS * i +: CODE_BITS]
                                                : cal_we[i] ? cal_out[CODE_BITS * i +: CODE_BITS]
                                                : adapt_out[CODE_BITS * i +: CODE_BITS];
    assign code_we = seq_we | cal_we | adapt_we;

    rx_regs regs (
        .clk(ck_word), .rst_n(word_rst_n), .reg_addr, .reg_wdata, .reg_wen, .reg_rdata,
        .code_we, .code_in, .codes,
        .start, .check_restart(bus_restart), .skip_cal, .final_taps, .skip_search,
        .cursor_tap, .sampled_tap, .cursor_code,
        .lms_step, .tap_decimation, .level_decimation, .leak_shift,
        .search_window, .search_step, .search_passes,
        .timeout_cal, .lms_words, .timeout_lms, .timeout_search, .timeout_level, .check_words, .timeout_check,
        .trim_ratio,
        .status, .prbs_errors, .prbs_words, .level_pos, .level_neg, .search_steps, .word_count
    );

    offset_cal calibration (
        .clk(ck_word), .rst_n(word_rst_n),
        .run_summer(run_cal_summer), .run_slicers(run_cal_slicers), .run_cursor(run_cal_cursor),
        .data_word, .error_word, .codes,
        .code_we(cal_we), .code_out(cal_out), .done(cal_done), .fail(cal_fail)
    );

    lms_adapt adaptation (
        .clk(ck_word), .rst_n(word_rst_n),
        .run_lms, .run_level, .run_search, .level_negative, .adapt_taps,
        .cursor_tap, .sampled_tap, .lms_step, .tap_decimation, .level_decimation, .leak_shift,
        .search_window, .search_step, .search_passes,
        .data_word(training_data), .error_word, .codes,
        .code_we(adapt_we), .code_out(adapt_out), .done(adapt_done), .search_steps
    );

    train_seq sequencer (
        .clk(ck_word), .rst_n(word_rst_n),
        .start, .skip_cal, .skip_search, .final_taps, .cursor_tap, .sampled_tap, .cursor_code, .trim_ratio,
        .timeout_cal, .lms_words, .timeout_lms, .timeout_search, .timeout_level, .check_words, .timeout_check,
        .codes, .cal_done, .cal_fail, .adapt_done,
        .check_seeded(seeded), .check_errors(prbs_errors), .check_count(prbs_words),
        .run_cal_summer, .run_cal_slicers, .run_cal_cursor, .run_lms, .run_level, .run_search,
        .level_negative, .adapt_taps, .hold_weights, .hold_others, .check_restart, .acquire,
        .code_we(seq_we), .code_out(seq_out), .status(sequence_status), .level_pos, .level_neg, .word_count
    );

    // STATUS bit 11: offset calibration stopped at an end stop, as against a time-out of its phase
    always_ff @(posedge ck_word or negedge word_rst_n)
        if (!word_rst_n) end_stop <= 1'b0;
        else if (start)  end_stop <= 1'b0;
        else if (cal_fail) end_stop <= 1'b1;
    assign status = sequence_status | {4'd0, end_stop, 11'd0};

    prbs7_check prbs_check (
        .clk(ck_word), .rst_n(word_rst_n), .restart(check_restart || bus_restart), .acquire,
        .word(data_word), .predicted, .locked, .seeded, .errors(prbs_errors), .words(prbs_words)
    );

    // training follows the locked PRBS reference, so data slicer errors in a half-open eye do not steer it
    assign training_data = locked ? predicted : data_word;

    // sign and magnitude with the sign in bit 7, weights at zero while calibrating (the cursor alone in
    // its last step)
    function automatic logic [CODE_BITS-1:0] sign_magnitude(input logic signed [CODE_BITS-1:0] value);
        return value < 0 ? {1'b0, 7'(-value)} : {1'b1, value[6:0]};
    endfunction

    always_comb
        for (int k = 0; k < 5; k++)
            weight_out[k] = (hold_weights || (hold_others && k != int'(cursor_tap))) ? 8'h80
                          : sign_magnitude(code_of(codes, FIRST_WEIGHT + k));

    assign dt = codes[3:0];
    assign {w0s, w0b} = {weight_out[0][7], weight_out[0][4:0]};
    assign {w1s, w1b} = {weight_out[1][7], weight_out[1][4:0]};
    assign {w2s, w2b} = {weight_out[2][7], weight_out[2][4:0]};
    assign {w3s, w3b} = {weight_out[3][7], weight_out[3][4:0]};
    assign {w4s, w4b} = {weight_out[4][7], weight_out[4][4:0]};
    assign summer_out    = sign_magnitude(code_of(codes, SUMMER));
    assign threshold_out = sign_magnitude(code_of(codes, THRESHOLD));
    assign st         = {summer_out[7], summer_out[5:0]};
    assign {ths, thb} = {threshold_out[7], threshold_out[5:0]};
    assign sd0t = sign_magnitude(code_of(codes, FIRST_SLICER));
    assign se0t = sign_magnitude(code_of(codes, FIRST_SLICER + 1));
    assign sd1t = sign_magnitude(code_of(codes, FIRST_SLICER + 2));
    assign se1t = sign_magnitude(code_of(codes, FIRST_SLICER + 3));

    assign train_busy = status[8];
    assign train_done = status[9];
    assign train_fail = status[10];
endmodule
