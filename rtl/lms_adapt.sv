// Tap and level adaptation on the word clock. Sign-sign LMS moves the level (threshold) on every word
// and one adaptive tap a word in turn, on samples whose data bit matches the threshold's sign. The cursor
// tap is held and the sampled tap is left to the search, so four taps are served in a five-word cycle
// with one idle word when the two are the same tap, and three in a three-word cycle when they differ.
// A served tap votes on the eight middle bits of its word and keeps its own running vote sum and
// update count between its turns, leaking one LSB toward zero on every 2^leak_shift-th update.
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
    localparam int LEVEL_TOP = 63;
    localparam int WEIGHT_TOP = 31;
    localparam int LEVEL_REVERSALS = 8;
    localparam int LEVEL_MIN_WORDS = 64;
    localparam int SERVED = 4;
    localparam int LEAK_BITS = 3;
    localparam int DECIMATION_MAX = 7;
    localparam int VOTE_BITS = 8;
    localparam int VOTE_FIRST = 12;

    logic [2:0]  turn, turn_voted;
    logic [2:0]  low_tap, high_tap;
    logic        four_served;
    logic [2:0]  served_tap, voted_tap;
    logic        serving, voted;
    logic [5:0]  level_hits, level_hits_r;
    logic signed [5:0] tap_vote, tap_vote_r;
    logic        vote_valid;
    logic signed [8:0] level_sum;
    logic signed [8:0] tap_sum [SERVED];
    logic signed [8:0] level_threshold, tap_threshold;
    logic [LEAK_BITS-1:0] updates [SERVED];
    logic [6:0]  level_words;
    logic [3:0]  reversals;
    logic        last_up, moved;
    logic        adapting, was_adapting;
    logic        level_write, level_up;
    logic        tap_write, tap_lower, tap_leak;
    logic [2:0]  written_tap;
    logic        search_move, search_to_level, search_down, drop_last, refused, search_done;
    logic [2:0]  search_tap;

    // Turns: the served taps in order, skipping the cursor and the sampled tap. With four taps a fifth,
    // idle turn makes the cycle 160 bits, 33 mod 127, so that a tap's windows spread over the PRBS7
    // period. Four turns (128 bits, 1 mod 127) would slide each tap's window by one bit a cycle and lock
    // its votes to the pattern for about 500 words.
    assign four_served = cursor_tap == sampled_tap;
    assign low_tap     = (cursor_tap < sampled_tap) ? cursor_tap : sampled_tap;
    assign high_tap    = (cursor_tap < sampled_tap) ? sampled_tap : cursor_tap;

    always_comb begin
        logic [2:0] tap;
        tap = turn + ((turn >= low_tap) ? 3'd1 : 3'd0);
        if (!four_served && tap >= high_tap)
            tap = tap + 3'd1;
        serving    = four_served ? turn != 3'd4 : turn <= 3'd2;
        // An idle turn, or one past a cycle that the cursor register has just shortened, points at the
        // sampled tap, to keep the regressor select inside the word.
        served_tap = serving ? tap : sampled_tap;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            turn <= '0;
        else
            turn <= (turn >= (four_served ? 3'd4 : 3'd2)) ? 3'd0 : turn + 3'd1;

    // The vote takes bits 12 to 19 of the word, so that the regressors two UIs either side of them are
    // in the same word and no word has to be held. Tap k's regressor sits (k - sampled_tap) half UIs
    // before the decision: the decision that many whole UIs back, or the shared sign of the two around
    // a half-UI offset, skipped when they differ.
    always_comb begin
        logic [VOTE_BITS+4:0] window;
        logic [VOTE_BITS:0]   base;
        logic [VOTE_BITS-1:0] eligible, regressor, neighbour, errors, agree, disagree;
        logic signed [3:0] half, early;
        logic [2:0] offset;
        window    = data_word[VOTE_FIRST-2 +: VOTE_BITS+5];
        errors    = error_word[VOTE_FIRST +: VOTE_BITS];
        half      = 4'($signed({1'b0, served_tap})) - 4'($signed({1'b0, sampled_tap}));
        early     = (half + 4'sd1) >>> 1;
        offset    = 3'(4'sd2 - early);
        base      = window[offset +: VOTE_BITS+1];
        neighbour = base[VOTE_BITS-1:0];
        regressor = half[0] ? base[VOTE_BITS:1] : base[VOTE_BITS-1:0];
        eligible  = level_negative ? ~window[2 +: VOTE_BITS] : window[2 +: VOTE_BITS];
        agree     = eligible & ~(regressor ^ neighbour) & ~(errors ^ regressor);
        disagree  = eligible & ~(regressor ^ neighbour) & (errors ^ regressor);
        tap_vote  = 6'(ones8(agree)) - 6'(ones8(disagree));
    end

    // The level votes on every bit of every word, and it is the reference of every tap's error sign. It
    // counts only the samples of the threshold's sign that land beyond it, and takes a word's vote as
    // twice that count less 16, the mean number of such samples in a word. One population count then
    // serves the level and the search. It costs the level half again the variance of a vote with the
    // word's own count, and moves its median by 0.4 %, because PRBS7 carries 64 ones in 127 bits.
    always_comb begin
        logic [31:0] eligible;
        eligible   = level_negative ? ~data_word : data_word;
        level_hits = ones32(eligible & error_word & ~{drop_last, 31'd0});
    end

    assign adapting = run_lms || run_level;

    // decimations past 2^7 votes act as 2^7, which the 9-bit sums hold with a word's votes to spare
    assign level_threshold = 9'sd1 <<< ((level_decimation > 4'(DECIMATION_MAX)) ? 4'(DECIMATION_MAX)
                                                                                 : level_decimation);
    assign tap_threshold   = 9'sd1 <<< ((tap_decimation > 4'(DECIMATION_MAX)) ? 4'(DECIMATION_MAX)
                                                                               : tap_decimation);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            level_hits_r     <= '0;
            tap_vote_r       <= '0;
            turn_voted       <= '0;
            voted_tap        <= '0;
            voted            <= 1'b0;
            vote_valid       <= 1'b0;
            level_sum        <= '0;
            level_words      <= '0;
            reversals        <= '0;
            last_up          <= 1'b0;
            moved            <= 1'b0;
            was_adapting     <= 1'b0;
            done             <= 1'b0;
            level_write      <= 1'b0;
            level_up         <= 1'b0;
            tap_write        <= 1'b0;
            tap_lower        <= 1'b0;
            tap_leak         <= 1'b0;
            written_tap      <= '0;
            for (int i = 0; i < SERVED; i++) begin
                tap_sum[i] <= '0;
                updates[i] <= '0;
            end
        end else begin
            logic tap_due;
            was_adapting     <= adapting;
            level_hits_r     <= level_hits;
            tap_vote_r       <= tap_vote;
            turn_voted       <= turn;
            voted_tap        <= served_tap;
            voted            <= serving;
            vote_valid       <= adapting && was_adapting;
            level_write      <= 1'b0;
            tap_write        <= 1'b0;
            tap_due          = 1'b0;

            if (!adapting) begin
                level_sum   <= '0;
                level_words <= '0;
                reversals   <= '0;
                moved       <= 1'b0;
                done        <= run_search && search_done;
                for (int i = 0; i < SERVED; i++)
                    tap_sum[i] <= '0;
            end else if (vote_valid) begin
                logic signed [8:0] level_next;
                logic finishing;

                // the tap voted on last word
                if (adapt_taps && voted) begin
                    logic signed [8:0] tap_next;
                    logic raise, lower;
                    logic [LEAK_BITS:0] carry;
                    tap_next = tap_sum[turn_voted[1:0]] + 9'(tap_vote_r);
                    lower    = tap_next >= tap_threshold;
                    raise    = tap_next <= -tap_threshold;
                    // update count: the leak falls due where its low leak_shift bits carry out
                    carry[0] = 1'b1;
                    for (int i = 0; i < LEAK_BITS; i++)
                        carry[i + 1] = carry[i] & updates[turn_voted[1:0]][i];
                    if (lower || raise) begin
                        tap_due      = 1'b1;
                        tap_write   <= 1'b1;
                        tap_lower   <= lower;
                        written_tap <= voted_tap;
                        tap_leak    <= leak_shift <= 4'(LEAK_BITS) && carry[leak_shift[1:0]];
                        updates[turn_voted[1:0]] <= updates[turn_voted[1:0]] ^ carry[LEAK_BITS-1:0];
                        tap_sum[turn_voted[1:0]] <= '0;
                    end else
                        tap_sum[turn_voted[1:0]] <= tap_next;
                end

                level_next = level_sum + $signed({2'b00, level_hits_r, 1'b0}) - 9'sd16;
                if (level_words != 7'(LEVEL_MIN_WORDS))
                    level_words <= level_words + 7'd1;

                // A level phase ends with no level write in flight, because the sequencer captures
                // the threshold in the word after done. A level update due with a tap's waits a word
                // in its sum, because one code is written at a time.
                finishing = run_level && level_words == 7'(LEVEL_MIN_WORDS)
                         && reversals >= 4'(LEVEL_REVERSALS);
                if (done || finishing)
                    level_sum <= '0;
                else if (!tap_due && (level_next >= level_threshold || level_next <= -level_threshold)) begin
                    logic up, stopped;
                    logic signed [CODE_BITS-1:0] level;
                    up      = level_next > 0;
                    level   = code_of(codes, THRESHOLD);
                    // A push against the far end stop counts as a reversal, so that a level out of
                    // the threshold's reach ends its phase there rather than at the time-out.
                    stopped = level_negative ? (!up && level <= -CODE_BITS'(LEVEL_TOP))
                                             : (up && level >= CODE_BITS'(LEVEL_TOP));
                    level_sum   <= '0;
                    level_write <= !stopped;
                    level_up    <= up;
                    moved       <= 1'b1;
                    last_up     <= up;
                    if ((stopped || (moved && up != last_up)) && reversals != 4'hf)
                        reversals <= reversals + 4'd1;
                end else
                    level_sum <= level_next;
                done <= done || finishing;
            end
        end

    // One code is written a cycle, the cycle after its decision, from the code as it stands then, and the
    // value goes out on every field of the bus. LMS clamps a weight at its end stop, and a search move
    // past it is refused and not written. A tap is served one word in three or five, so its code has
    // settled from its last write.
    always_comb begin
        logic write, to_level, leak, outside;
        logic [2:0] tap;
        logic [2:0] step;
        logic down;
        logic signed [CODE_BITS-1:0] code, value;
        logic signed [8:0] target, low, high;
        if (run_search) begin
            write    = search_move;
            to_level = search_to_level;
            tap      = search_tap;
            down     = search_down;
            step     = search_to_level ? 3'd1 : search_step;
            leak     = 1'b0;
        end else begin
            write    = adapting && (tap_write || level_write);
            to_level = level_write;
            tap      = written_tap;
            down     = level_write ? !level_up : tap_lower;
            step     = level_write ? 3'd1 : lms_step;
            leak     = !level_write && tap_leak;
        end
        case (to_level ? 3'd7 : tap)
            3'd0:    code = code_of(codes, 1);
            3'd1:    code = code_of(codes, 2);
            3'd2:    code = code_of(codes, 3);
            3'd3:    code = code_of(codes, 4);
            3'd4:    code = code_of(codes, 5);
            default: code = code_of(codes, THRESHOLD);
        endcase
        target = 9'(code) + (down ? -9'(step) : 9'(step))
               + ((leak && code != 0) ? (code[CODE_BITS-1] ? 9'sd1 : -9'sd1) : 9'sd0);
        if (to_level) begin
            low  = level_negative ? -9'(LEVEL_TOP) : 9'sd0;
            high = level_negative ? 9'sd0 : 9'(LEVEL_TOP);
        end else begin
            low  = -9'(WEIGHT_TOP);
            high = 9'(WEIGHT_TOP);
        end
        outside = target < low || target > high;
        value   = (target < low) ? CODE_BITS'(low) : (target > high) ? CODE_BITS'(high) : CODE_BITS'(target);
        refused = outside;
        code_we = '0;
        for (int k = 0; k < 5; k++)
            code_we[1 + k] = write && !to_level && tap == 3'(k) && !(run_search && outside);
        code_we[THRESHOLD] = write && to_level;
        code_out = {CODES{value}};
    end

    eye_search search (
        .clk, .rst_n, .run(run_search), .cursor_tap, .search_window, .search_passes,
        .word_hits(level_hits_r), .level(7'(code_of(codes, THRESHOLD))), .refused,
        .move(search_move), .move_level(search_to_level), .move_tap(search_tap), .move_down(search_down),
        .drop_last, .done(search_done), .steps(search_steps)
    );
endmodule


// Eye-opening search. The threshold drops until no +1 sample falls below it over a window and then sits
// one step above that lowest +1 level, where the +1 samples under it are counted. A candidate moves one
// or two adaptive taps by search_step LSBs, one write a word, and is kept only if the count falls, the
// threshold stepping up whenever the count reaches zero. A refused candidate is moved back the same way.
// A pass ends after 32 refusals in a row, and the next pass starts from a fresh count, because a count
// that came out low by chance refuses every candidate after it.
module eye_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [2:0]  cursor_tap,
    input  logic [7:0]  search_window,
    input  logic [2:0]  search_passes,
    input  logic [5:0]  word_hits,
    input  logic signed [6:0] level,
    input  logic        refused,
    output logic        move,
    output logic        move_level,
    output logic [2:0]  move_tap,
    output logic        move_down,
    output logic        drop_last,
    output logic        done,
    output logic [15:0] steps
);
    localparam int LEVEL_TOP = 63;
    localparam int WINDOW_MAX = 64;
    localparam int COUNT_BITS = $clog2(32 * WINDOW_MAX);
    localparam int STEP_BITS = 12;
    localparam int SETTLE_WORDS = 4;
    localparam int CANDIDATES = 32;
    localparam logic [2:0] IDLE = 3'd0, MOVE = 3'd1, MOVED = 3'd2, SETTLE = 3'd3, MEASURE = 3'd4;
    localparam logic [1:0] FIND = 2'd0, BASE = 2'd1, TRY = 2'd2;

    logic [2:0]  state;
    logic [1:0]  purpose;
    logic        was_run;
    logic [4:0]  candidate;
    logic [4:0]  refusals;
    logic [2:0]  pass;
    logic        second, undo, second_moved;
    logic        pair, first_down, second_down;
    logic [2:0]  first_tap, second_tap;
    logic [COUNT_BITS-1:0] baseline, hits, total, expected;
    logic        clean;
    logic [5:0]  window, window_last;
    logic [2:0]  settle;
    logic [STEP_BITS-1:0] kept;

    // A word's +1 samples above the threshold come counted from the level's population count,
    // registered, and are added a word after the word arrives. The window is a whole number of four-word
    // groups, 4 to 64 words, and the last bit of each group is dropped, so that a group counts 127 bits
    // in a row. Every window then counts each PRBS7 position equally often, and its +1 samples are
    // exactly 64 a group, so fewer misses are more hits, and none is a count that reaches 64 a group.
    // 64 words hold 1,024 +1 samples, in 11 bits.
    assign window_last = (search_window >= 8'(WINDOW_MAX)) ? 6'(WINDOW_MAX - 1)
                       : (search_window < 8'd4) ? 6'd3 : {4'(search_window[5:2] - 4'd1), 2'b11};
    assign expected  = {7'(window_last) + 7'd1, 4'd0};
    assign total     = hits + COUNT_BITS'(word_hits);
    assign clean     = total >= expected;
    assign drop_last = state == MEASURE && window[1:0] == 2'd2;
    assign steps     = 16'(kept);

    // candidate: 0..7 one adaptive tap up or down, 8..31 a pair of them with each sign
    always_comb begin
        logic [1:0] first, second_index;
        logic [4:0] index;
        pair         = candidate >= 5'd8;
        index        = candidate - 5'd8;
        first        = candidate[2:1];
        second_index = 2'd0;
        first_down   = candidate[0];
        second_down  = 1'b0;
        if (pair) begin
            case (index[4:2])
                3'd0: begin first = 2'd0; second_index = 2'd1; end
                3'd1: begin first = 2'd0; second_index = 2'd2; end
                3'd2: begin first = 2'd0; second_index = 2'd3; end
                3'd3: begin first = 2'd1; second_index = 2'd2; end
                3'd4: begin first = 2'd1; second_index = 2'd3; end
                default: begin first = 2'd2; second_index = 2'd3; end
            endcase
            first_down  = index[1];
            second_down = index[0];
        end
        // adaptive taps skip the cursor
        first_tap  = (3'(first) < cursor_tap) ? 3'(first) : 3'(first) + 3'd1;
        second_tap = (3'(second_index) < cursor_tap) ? 3'(second_index) : 3'(second_index) + 3'd1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            purpose      <= FIND;
            was_run      <= 1'b0;
            candidate    <= '0;
            refusals     <= '0;
            pass         <= '0;
            second       <= 1'b0;
            undo         <= 1'b0;
            second_moved <= 1'b0;
            baseline     <= '0;
            hits         <= '0;
            window       <= '0;
            settle       <= '0;
            kept         <= '0;
            done         <= 1'b0;
            move         <= 1'b0;
            move_level   <= 1'b0;
            move_tap     <= '0;
            move_down    <= 1'b0;
        end else begin
            was_run <= run;
            move    <= 1'b0;
            if (!run) begin
                state <= IDLE;
                done  <= 1'b0;
            end else if (!was_run) begin
                purpose   <= FIND;
                candidate <= '0;
                refusals  <= '0;
                pass      <= '0;
                kept      <= '0;
                settle    <= '0;
                state     <= SETTLE;
            end else
                case (state)
                    MOVE: begin
                        move       <= 1'b1;
                        move_level <= 1'b0;
                        move_tap   <= second ? second_tap : first_tap;
                        move_down  <= (second ? second_down : first_down) ^ undo;
                        state      <= MOVED;
                    end
                    // the write goes out in this word, and a move past the end stop is refused
                    MOVED:
                        if (undo) begin
                            if (!second && second_moved) begin
                                second <= 1'b1;
                                state  <= MOVE;
                            end else
                                refuse();
                        end else if (refused) begin
                            second_moved <= 1'b0;
                            if (second) begin
                                second <= 1'b0;
                                undo   <= 1'b1;
                                state  <= MOVE;
                            end else
                                refuse();
                        end else if (pair && !second) begin
                            second <= 1'b1;
                            state  <= MOVE;
                        end else begin
                            second_moved <= second;
                            settle       <= '0;
                            state        <= SETTLE;
                        end
                    SETTLE:
                        if (settle == 3'(SETTLE_WORDS)) begin
                            hits   <= '0;
                            window <= '0;
                            state  <= MEASURE;
                        end else
                            settle <= settle + 3'd1;
                    MEASURE:
                        if (window != window_last) begin
                            hits   <= hits + COUNT_BITS'(word_hits);
                            window <= window + 6'd1;
                        end else begin
                            settle <= '0;
                            state  <= SETTLE;
                            case (purpose)
                                FIND:
                                    if (!clean && level > 0)
                                        step_level(1'b1);
                                    else begin
                                        // one step above the lowest +1 level, which may be the end stop
                                        purpose <= BASE;
                                        if (level < 7'sd63)
                                            step_level(1'b0);
                                    end
                                BASE:
                                    if (clean && level < 7'sd63)
                                        step_level(1'b0);
                                    else begin
                                        baseline <= total;
                                        purpose  <= TRY;
                                        try_candidate();
                                    end
                                default:
                                    if (total > baseline) begin
                                        baseline <= total;
                                        refusals <= '0;
                                        if (kept != '1)
                                            kept <= kept + 1'b1;
                                        if (clean && level < 7'sd63) begin
                                            purpose <= BASE;
                                            step_level(1'b0);
                                        end else
                                            try_candidate();
                                    end else begin
                                        // moved back before the next candidate
                                        second <= 1'b0;
                                        undo   <= 1'b1;
                                        state  <= MOVE;
                                    end
                            endcase
                        end
                    default: ;
                endcase
        end

    task automatic step_level(input logic down);
        move       <= 1'b1;
        move_level <= 1'b1;
        move_down  <= down;
    endtask

    task automatic try_candidate();
        second <= 1'b0;
        undo   <= 1'b0;
        state  <= MOVE;
    endtask

    // The codes are back where the candidate found them. A new pass re-measures the count on them.
    task automatic refuse();
        second <= 1'b0;
        undo   <= 1'b0;
        if (refusals != 5'(CANDIDATES - 1)) begin
            refusals  <= refusals + 5'd1;
            candidate <= candidate + 5'd1;
            state     <= MOVE;
        end else if (pass + 3'd1 >= search_passes) begin
            done  <= 1'b1;
            state <= IDLE;
        end else begin
            pass      <= pass + 3'd1;
            refusals  <= '0;
            candidate <= candidate + 5'd1;
            purpose   <= BASE;
            settle    <= '0;
            state     <= SETTLE;
        end
    endtask
endmodule
