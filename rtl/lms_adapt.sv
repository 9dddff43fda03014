// Tap and level adaptation on the word clock. Sign-sign LMS moves the level (threshold) and the adaptive
// taps on samples whose data bit matches the threshold's sign, with the cursor tap held and the sampled
// tap (whose pulse peaks at the sampling instant) left to the search. The taps vote on eight bits of
// each word, at an offset that moves every word, so that any 20 words vote on every PRBS7 position and
// on both slicer halves, and the level votes on the whole word. A regressor is the decision at the
// tap's whole-UI offset from the sampled tap, or the shared sign of the two decisions around a half-UI
// offset (skipped when they differ), and each adaptive tap leaks one LSB toward zero on every
// 2^leak_shift-th of its own updates.
module lms_adapt
    import common_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run_lms,
    input  logic        run_level,
    input  logic        run_search,
    input  logic        level_negative,
    input  logic        adapt_taps,
    input  logic [2:0]  cursor_tap,
    input  logic [2:0]  sampled_tap,
    input  logic [2:0]  lms_step,
    input  logic [3:0]  tap_decimation,
    input  logic [3:0]  level_decimation,
    input  logic [3:0]  leak_shift,
    input  logic [7:0]  search_window,
    input  logic [2:0]  search_step,
    input  logic [2:0]  search_passes,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    input  logic [CODE_BUS-1:0] codes,
    output logic [CODES-1:0]    code_we,
    output logic [CODE_BUS-1:0] code_out,
    output logic        done,
    output logic [15:0] search_steps
);
    localparam int THRESHOLD = 7;
    localparam int LEVEL_REVERSALS = 8;
    localparam int LEVEL_MIN_WORDS = 64;
    localparam int SUBSET = 8;
    localparam int LEAK_BITS = 7;
    localparam int DECIMATION_MAX = 7;

    logic [1:0]  rotation;
    logic [1:0]  slot;
    logic [3:0]  data_top;
    logic [1:0]  error_top;
    logic [SUBSET+3:0] window;
    logic [SUBSET-1:0] window_error;
    logic [31:0] level_eligible;
    logic signed [6:0] level_vote, level_vote_r;
    logic signed [5:0] tap_vote [5];
    logic signed [5:0] tap_vote_r [5];
    logic        vote_valid;
    logic signed [8:0] level_sum;
    logic signed [8:0] tap_sum [5];
    logic signed [8:0] level_threshold, tap_threshold;
    logic [LEAK_BITS-1:0] updates [5];
    logic [6:0]  level_words;
    logic [3:0]  reversals;
    logic        last_up, moved;
    logic        adapting, was_adapting;
    logic        level_write, level_up;
    logic [4:0]  tap_pending, tap_lower, tap_leak;
    logic [2:0]  served;
    logic [CODES-1:0]    lms_we, search_we;
    logic [CODE_BUS-1:0] lms_out, search_out;
    logic        search_done;

    function automatic logic signed [6:0] clamp(input logic signed [8:0] value, input logic signed [8:0] low,
                                                input logic signed [8:0] high);
        if (value < low)  return 7'(low);
        if (value > high) return 7'(high);
        return 7'(value);
    endfunction

    // whole UIs from a half-UI offset, rounded down (late) and up (early)
    function automatic int late_of(input int half);
        return (half >= 0) ? half / 2 : -((-half + 1) / 2);
    endfunction

    function automatic int early_of(input int half);
        return (half >= 0) ? (half + 1) / 2 : -((-half) / 2);
    endfunction

    // The voting bits are 8 * slot - 2 .. 8 * slot + 5 of the word, so the first slot takes the two last
    // bits of the word before, and the window adds two bits on each side for the regressors. The slot
    // steps every word and slips back one every fourth word. With 32 bits a word on a 127-bit pattern, a
    // plain count of four would visit the PRBS7 positions in four clusters that drift by one position
    // every four words, and LMS then follows each cluster's own statistics round a 508-word cycle. The
    // slip spreads the clusters, so that any 20 words vote on all 127 positions.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rotation  <= '0;
            slot      <= '0;
            data_top  <= '0;
            error_top <= '0;
        end else begin
            rotation  <= rotation + 2'd1;
            slot      <= (rotation == 2'd3) ? slot : slot + 2'd1;
            data_top  <= data_word[31:28];
            error_top <= error_word[31:30];
        end

    always_comb begin
        logic [35:0] data_extended;
        logic [33:0] error_extended;
        data_extended  = {data_word, data_top};
        error_extended = {error_word, error_top};
        window         = data_extended[8 * slot +: SUBSET + 4];
        window_error   = error_extended[8 * slot +: SUBSET];
    end

    // The level votes on every bit of the word. It is the reference of every tap's error sign, and on
    // eight bits a word it was either too slow to settle or too noisy for LMS at ss.
    assign level_eligible = level_negative ? ~data_word : data_word;
    assign level_vote = 7'(ones32(level_eligible & error_word)) - 7'(ones32(level_eligible & ~error_word));

    // Votes: +1 where a sample sits above its level, so the level goes up and an agreeing tap's weight
    // goes down. window[j + 2] is voting bit j. Tap k's regressor sits (k - sampled_tap) half UIs
    // before the decision. That offset splits into whole UIs of the sampled tap, shared by every tap
    // as one shift of the window, and a part that depends only on k and the sampled tap's parity.
    always_comb begin
        logic [SUBSET-1:0] decision, eligible;
        logic [SUBSET+4:0] shifted;
        logic odd;
        decision   = window[2 +: SUBSET];
        eligible   = level_negative ? ~decision : decision;
        shifted    = {1'b0, window} >> sampled_tap[2:1];
        odd        = sampled_tap[0];
        for (int k = 0; k < 5; k++) begin
            logic [SUBSET-1:0] regressor, neighbour, agree, disagree;
            regressor   = odd ? shifted[2 - late_of(k - 1) +: SUBSET] : shifted[2 - late_of(k) +: SUBSET];
            neighbour   = odd ? shifted[2 - early_of(k - 1) +: SUBSET] : shifted[2 - early_of(k) +: SUBSET];
            agree       = eligible & ~(regressor ^ neighbour) & ~(window_error ^ regressor);
            disagree    = eligible & ~(regressor ^ neighbour) & (window_error ^ regressor);
            tap_vote[k] = 6'(ones8(agree)) - 6'(ones8(disagree));
        end
    end

    assign adapting = run_lms || run_level;

    // decimations past 2^7 votes act as 2^7, which the 9-bit sums hold with a word's votes to spare
    assign level_threshold = 9'sd1 <<< ((level_decimation > 4'(DECIMATION_MAX)) ? 4'(DECIMATION_MAX)
                                                                                 : level_decimation);
    assign tap_threshold   = 9'sd1 <<< ((tap_decimation > 4'(DECIMATION_MAX)) ? 4'(DECIMATION_MAX)
                                                                               : tap_decimation);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            level_vote_r <= '0;
            vote_valid   <= 1'b0;
            level_sum    <= '0;
            level_words  <= '0;
            reversals    <= '0;
            last_up      <= 1'b0;
            moved        <= 1'b0;
            was_adapting <= 1'b0;
            done         <= 1'b0;
            level_write  <= 1'b0;
            level_up     <= 1'b0;
            tap_pending  <= '0;
            tap_lower    <= '0;
            tap_leak     <= '0;
            for (int k = 0; k < 5; k++) begin
                tap_vote_r[k] <= '0;
                tap_sum[k]    <= '0;
                updates[k]    <= '0;
            end
        end else begin
            was_adapting <= adapting;
            level_vote_r <= level_vote;
            for (int k = 0; k < 5; k++)
                tap_vote_r[k] <= tap_vote[k];
            vote_valid  <= adapting && was_adapting;
            level_write <= 1'b0;
            if (tap_pending != '0)
                tap_pending[served] <= 1'b0;

            if (!adapting) begin
                level_sum   <= '0;
                level_words <= '0;
                reversals   <= '0;
                moved       <= 1'b0;
                done        <= run_search && search_done;
                for (int k = 0; k < 5; k++)
                    tap_sum[k] <= '0;
            end else if (vote_valid) begin
                logic signed [8:0] level_next;
                level_next = level_sum + 9'(level_vote_r);
                if (level_words != 7'(LEVEL_MIN_WORDS))
                    level_words <= level_words + 7'd1;

                // level
                if (level_next >= level_threshold || level_next <= -level_threshold) begin
                    logic up;
                    up = level_next > 0;
                    level_sum   <= '0;
                    level_write <= 1'b1;
                    level_up    <= up;
                    moved       <= 1'b1;
                    last_up     <= up;
                    if (moved && up != last_up && reversals != 4'hf)
                        reversals <= reversals + 4'd1;
                end else
                    level_sum <= level_next;

                // taps
                if (adapt_taps)
                    for (int k = 0; k < 5; k++) begin
                        logic signed [8:0] tap_next;
                        logic raise, lower;
                        logic [LEAK_BITS:0] carry;
                        tap_next = tap_sum[k] + 9'(tap_vote_r[k]);
                        lower    = tap_next >= tap_threshold;
                        raise    = tap_next <= -tap_threshold;
                        // update count: the leak falls due where its low leak_shift bits carry out
                        carry[0] = 1'b1;
                        for (int i = 0; i < LEAK_BITS; i++)
                            carry[i + 1] = carry[i] & updates[k][i];
                        // The sampled tap's regressor is the decision itself, which only the level can see.
                        // A tap whose last update still waits to be written keeps adding votes.
                        if (k != int'(cursor_tap) && k != int'(sampled_tap) && !tap_pending[k]
                            && (lower || raise)) begin
                            tap_pending[k] <= 1'b1;
                            tap_lower[k]   <= lower;
                            tap_leak[k]    <= leak_shift <= 4'(LEAK_BITS) && carry[leak_shift[2:0]];
                            updates[k]     <= updates[k] ^ carry[LEAK_BITS-1:0];
                            tap_sum[k]     <= '0;
                        end else
                            tap_sum[k] <= tap_next;
                    end

                // end of a level phase; the sequencer times the LMS phase
                done <= run_level && level_words == 7'(LEVEL_MIN_WORDS) && reversals >= 4'(LEVEL_REVERSALS);
            end
        end

    // An update goes out the cycle after its decision, from the code as it stands then: the leak's LSB
    // toward zero, when one is due, and the step. The taps share one adder, the lowest pending tap
    // first, so an update that meets another waits a cycle or more.
    always_comb begin
        logic signed [8:0] level_moved, weight;
        logic signed [6:0] code;
        logic signed [4:0] delta;
        served = '0;
        for (int k = 4; k >= 0; k--)
            if (tap_pending[k])
                served = 3'(k);
        code  = code_of(codes, 1 + int'(served));
        delta = (tap_lower[served] ? -5'(lms_step) : 5'(lms_step))
              + ((tap_leak[served] && code != 0) ? (code[6] ? 5'sd1 : -5'sd1) : 5'sd0);
        weight = 9'(code) + 9'(delta);
        level_moved = 9'(code_of(codes, THRESHOLD)) + (level_up ? 9'sd1 : -9'sd1);
        lms_we  = '0;
        lms_out = '0;
        for (int k = 0; k < 5; k++) begin
            lms_we[1 + k]             = tap_pending[k] && served == 3'(k);
            lms_out[CODE_BITS * (1 + k) +: CODE_BITS] = clamp(weight, -9'sd31, 9'sd31);
        end
        lms_we[THRESHOLD] = level_write;
        lms_out[CODE_BITS * THRESHOLD +: CODE_BITS] = level_negative ? clamp(level_moved, -9'sd63, 9'sd0)
                                                     : clamp(level_moved, 9'sd0, 9'sd63);
    end

    // the search registers its own writes
    assign code_we  = run_search ? search_we : lms_we;
    assign code_out = run_search ? search_out : lms_out;

    eye_search search (
        .clk, .rst_n, .run(run_search), .cursor_tap, .search_window, .search_step, .search_passes,
        .data_word, .error_word, .codes, .code_we(search_we), .code_out(search_out), .done(search_done),
        .steps(search_steps)
    );
endmodule


// Eye-opening search. The threshold drops until no +1 sample falls below it over a window and then sits
// one step above that lowest +1 level, where the +1 samples under it are counted. A candidate moves one
// or two adaptive taps by search_step LSBs and is kept only if the count falls, the threshold stepping
// up whenever the count reaches zero. A pass ends after 32 refusals in a row, and the next pass starts
// from a fresh count, because a count that came out low by chance refuses every candidate after it.
module eye_search
    import common_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [2:0]  cursor_tap,
    input  logic [7:0]  search_window,
    input  logic [2:0]  search_step,
    input  logic [2:0]  search_passes,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    input  logic [CODE_BUS-1:0] codes,
    output logic [CODES-1:0]    code_we,
    output logic [CODE_BUS-1:0] code_out,
    output logic        done,
    output logic [15:0] steps
);
    localparam int THRESHOLD = 7;
    localparam int SETTLE_WORDS = 4;
    localparam int CANDIDATES = 32;
    localparam logic [2:0] IDLE = 3'd0, APPLY = 3'd1, SETTLE = 3'd2, MEASURE = 3'd3, FINISH = 3'd4;
    localparam logic [1:0] FIND = 2'd0, BASE = 2'd1, TRY = 2'd2;

    logic [2:0]  state;
    logic [1:0]  purpose;
    logic        was_run;
    logic signed [6:0] level;
    logic signed [6:0] base [5];
    logic signed [6:0] trial [5];
    logic        legal;
    logic [4:0]  candidate;
    logic [5:0]  refusals;
    logic [2:0]  pass;
    logic        write_base;
    logic [12:0] baseline;
    logic [12:0] misses;
    logic [7:0]  window;
    logic [2:0]  settle;
    logic [5:0]  word_misses;
    logic [12:0] total;

    // A word's misses are counted in the cycle the word arrives and added in the next, which keeps the
    // population count out of the search's decisions. The writes go out a cycle after their decision,
    // so a code still reaches the counted words after the four settling words. 255 words of 32 misses
    // fit in 13 bits.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) word_misses <= '0;
        else        word_misses <= ones32(data_word & ~error_word);

    assign total = misses + 13'(word_misses);

    // candidate: 0..7 one adaptive tap up or down, 8..31 a pair of them with each sign
    always_comb begin
        logic [1:0] first, second;
        logic first_down, second_down, pair;
        logic [4:0] index;
        int physical_first, physical_second;
        pair  = candidate >= 5'd8;
        index = candidate - 5'd8;
        first = candidate[2:1];
        second = 2'd0;
        first_down = candidate[0];
        second_down = 1'b0;
        if (pair) begin
            case (index[4:2])
                3'd0: begin first = 2'd0; second = 2'd1; end
                3'd1: begin first = 2'd0; second = 2'd2; end
                3'd2: begin first = 2'd0; second = 2'd3; end
                3'd3: begin first = 2'd1; second = 2'd2; end
                3'd4: begin first = 2'd1; second = 2'd3; end
                default: begin first = 2'd2; second = 2'd3; end
            endcase
            first_down  = index[1];
            second_down = index[0];
        end
        // adaptive taps skip the cursor
        physical_first  = (int'(first) < int'(cursor_tap)) ? int'(first) : int'(first) + 1;
        physical_second = (int'(second) < int'(cursor_tap)) ? int'(second) : int'(second) + 1;
        legal = 1'b1;
        // the two taps of a pair differ, so each tap takes at most one step
        for (int k = 0; k < 5; k++) begin
            logic signed [7:0] value;
            logic moves, down;
            moves = k == physical_first || (pair && k == physical_second);
            down  = (k == physical_first) ? first_down : second_down;
            value = 8'(base[k]) + (moves ? (down ? -8'(search_step) : 8'(search_step)) : 8'sd0);
            if (value > 8'sd31 || value < -8'sd31)
                legal = 1'b0;
            trial[k] = 7'(value);
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            purpose    <= FIND;
            was_run    <= 1'b0;
            level      <= '0;
            candidate  <= '0;
            refusals   <= '0;
            pass       <= '0;
            baseline   <= '0;
            misses     <= '0;
            window     <= '0;
            settle     <= '0;
            steps      <= '0;
            done       <= 1'b0;
            code_we    <= '0;
            write_base <= 1'b0;
            for (int k = 0; k < 5; k++)
                base[k] <= '0;
        end else begin
            was_run <= run;
            code_we <= '0;
            if (!run) begin
                state <= IDLE;
                done  <= 1'b0;
            end else if (!was_run) begin
                for (int k = 0; k < 5; k++)
                    base[k] <= 7'(code_of(codes, 1 + k));
                level     <= 7'(code_of(codes, THRESHOLD));
                purpose   <= FIND;
                candidate <= '0;
                refusals  <= '0;
                pass      <= '0;
                steps     <= '0;
                settle    <= '0;
                state     <= SETTLE;
            end else
                case (state)
                    APPLY:
                        if (legal) begin
                            code_we[5:1] <= '1;
                            write_base   <= 1'b0;
                            settle       <= '0;
                            state        <= SETTLE;
                        end else if (refusals == 6'(CANDIDATES - 1)) begin
                            end_pass();
                        end else begin
                            refusals  <= refusals + 6'd1;
                            candidate <= candidate + 5'd1;
                        end
                    SETTLE:
                        if (settle == 3'(SETTLE_WORDS)) begin
                            misses <= '0;
                            window <= '0;
                            state  <= MEASURE;
                        end else
                            settle <= settle + 3'd1;
                    MEASURE:
                        if (window + 8'd1 < search_window) begin
                            misses <= total;
                            window <= window + 8'd1;
                        end else begin
                            settle <= '0;
                            state  <= SETTLE;
                            case (purpose)
                                FIND:
                                    if (total != 0 && level > 0) begin
                                        level <= level - 7'sd1;
                                        code_we[THRESHOLD] <= 1'b1;
                                    end else begin
                                        // one step above the lowest +1 level
                                        purpose <= BASE;
                                        level <= level + 7'sd1;
                                        code_we[THRESHOLD] <= 1'b1;
                                    end
                                BASE:
                                    if (total == 0 && level < 7'sd63) begin
                                        level <= level + 7'sd1;
                                        code_we[THRESHOLD] <= 1'b1;
                                    end else begin
                                        baseline <= total;
                                        purpose  <= TRY;
                                        state    <= APPLY;
                                    end
                                default:
                                    if (total < baseline) begin
                                        for (int k = 0; k < 5; k++)
                                            base[k] <= trial[k];
                                        baseline <= total;
                                        refusals <= '0;
                                        steps    <= steps + 16'd1;
                                        if (total == 0 && level < 7'sd63) begin
                                            purpose <= BASE;
                                            level <= level + 7'sd1;
                                            code_we[THRESHOLD] <= 1'b1;
                                        end else
                                            state <= APPLY;
                                    end else if (refusals == 6'(CANDIDATES - 1)) begin
                                        end_pass();
                                    end else begin
                                        refusals  <= refusals + 6'd1;
                                        candidate <= candidate + 5'd1;
                                        state     <= APPLY;
                                    end
                            endcase
                        end
                    FINISH: begin
                        code_we[5:1] <= '1;
                        write_base   <= 1'b1;
                        done         <= 1'b1;
                        state        <= IDLE;
                    end
                    default: ;
                endcase
        end

    // A write goes out the cycle after its decision: the threshold is the level register itself, and the
    // weights are the trial or, when a pass ends, the kept codes, neither of which moves in that cycle.
    always_comb begin
        code_out = '0;
        for (int k = 0; k < 5; k++)
            code_out[CODE_BITS * (1 + k) +: CODE_BITS] = write_base ? base[k] : trial[k];
        code_out[CODE_BITS * THRESHOLD +: CODE_BITS] = level;
    end

    // a new pass re-measures the count on the kept codes, which the settle puts back
    task automatic end_pass();
        code_we[5:1] <= '1;
        write_base   <= 1'b1;
        if (pass + 3'd1 >= search_passes)
            state <= FINISH;
        else begin
            pass      <= pass + 3'd1;
            refusals  <= '0;
            candidate <= candidate + 5'd1;
            purpose   <= BASE;
            settle    <= '0;
            state     <= SETTLE;
        end
    endtask
endmodule
