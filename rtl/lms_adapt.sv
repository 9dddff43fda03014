// Tap and level adaptation on the word clock. Sign-sign LMS moves the level (threshold) on every word
// and one adaptive tap a word in turn, on samples whose data bit matches the threshold's sign. The cursor
// tap is held and the sampled tap (whose pulse peaks at the sampling instant) is left to the search, so
// four taps are served in a five-word cycle with one idle word when the two are the same tap, and three
// in a three-word cycle when they differ. A tap votes on all 32 bits of its word one word late, once the
// next word's first bits are there for a pre-cursor regressor, and keeps its own running vote sum and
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
    input  logic [CODE_BUS-1:0]   codes,
    output logic [CODE_COUNT-1:0] code_we,
    output logic [CODE_BUS-1:0]   code_out,
    output logic        done,
    output logic [15:0] search_steps
);
    localparam int THRESHOLD = 7;
    localparam int LEVEL_TOP = 63;
    localparam int WEIGHT_TOP = 31;
    localparam int LEVEL_REVERSALS = 8;
    localparam int LEVEL_MIN_WORDS = 64;
    localparam int SERVED = 4;
    localparam int LEAK_BITS = 7;
    localparam int DECIMATION_MAX = 7;

    logic [2:0]  turn, turn_voted;
    logic [2:0]  low_tap, high_tap;
    logic        four_served;
    logic [2:0]  served_tap, voted_tap;
    logic        serving, voted;
    logic [31:0] data_last, error_last;
    logic [1:0]  data_older;
    logic [5:0]  level_agree, level_disagree, level_agree_r, level_disagree_r;
    logic signed [6:0] tap_vote, tap_vote_r;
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
    logic [CODE_COUNT-1:0] lms_we, search_we;
    logic [CODE_BUS-1:0]   lms_out, search_out;
    logic        search_done;

    function automatic logic signed [CODE_BITS-1:0] clamp(input logic signed [8:0] value,
                                                          input logic signed [8:0] low,
                                                          input logic signed [8:0] high);
        if (value < low)  return CODE_BITS'(low);
        if (value > high) return CODE_BITS'(high);
        return CODE_BITS'(value);
    endfunction

    // Turns: the served taps in order, skipping the cursor and the sampled tap. With four taps a fifth,
    // idle turn makes the cycle 160 bits, 33 mod 127, so that a tap's windows tile the PRBS7 period.
    // Four turns (128 bits, 1 mod 127) would slide each tap's window by one bit a cycle and lock its
    // votes to the pattern for about 500 words.
    assign four_served = cursor_tap == sampled_tap;
    assign low_tap     = (cursor_tap < sampled_tap) ? cursor_tap : sampled_tap;
    assign high_tap    = (cursor_tap < sampled_tap) ? sampled_tap : cursor_tap;

    always_comb begin
        logic [2:0] tap;
        tap = turn + ((turn >= low_tap) ? 3'd1 : 3'd0);
        if (!four_served && tap >= high_tap)
            tap = tap + 3'd1;
        served_tap = tap;
        serving    = four_served ? turn != 3'd4 : 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            turn       <= '0;
            data_last  <= '0;
            error_last <= '0;
            data_older <= '0;
        end else begin
            turn       <= (turn == (four_served ? 3'd4 : 3'd2)) ? 3'd0 : turn + 3'd1;
            data_last  <= data_word;
            error_last <= error_word;
            data_older <= data_last[31:30];
        end

    // The vote is on the word before this one. Its bit j is window[j + 2], with the two last bits of the
    // word before it below and the two first bits of this word above. Tap k's regressor sits
    // (k - sampled_tap) half UIs before the decision: the decision that many whole UIs back, or the
    // shared sign of the two around a half-UI offset, skipped when they differ.
    always_comb begin
        logic [35:0] window;
        logic [32:0] base;
        logic [31:0] eligible, regressor, neighbour, agree, disagree;
        logic signed [3:0] half, early;
        logic [2:0] offset;
        window    = {data_word[1:0], data_last, data_older};
        half      = 4'($signed({1'b0, served_tap})) - 4'($signed({1'b0, sampled_tap}));
        early     = (half + 4'sd1) >>> 1;
        offset    = 3'(4'sd2 - early);
        base      = window[offset +: 33];
        neighbour = base[31:0];
        regressor = half[0] ? base[32:1] : base[31:0];
        eligible  = level_negative ? ~data_last : data_last;
        agree     = eligible & ~(regressor ^ neighbour) & ~(error_last ^ regressor);
        disagree  = eligible & ~(regressor ^ neighbour) & (error_last ^ regressor);
        tap_vote  = 7'(ones32(agree)) - 7'(ones32(disagree));
    end

    // The level votes on every bit of every word. It is the reference of every tap's error sign. Its
    // count of +1 samples under the threshold is also the search's count of misses, which runs with the
    // level positive.
    always_comb begin
        logic [31:0] eligible;
        eligible       = level_negative ? ~data_word : data_word;
        level_agree    = ones32(eligible & error_word);
        level_disagree = ones32(eligible & ~error_word);
    end

    assign adapting = run_lms || run_level;

    // decimations past 2^7 votes act as 2^7, which the 9-bit sums hold with a word's votes to spare
    assign level_threshold = 9'sd1 <<< ((level_decimation > 4'(DECIMATION_MAX)) ? 4'(DECIMATION_MAX)
                                                                                 : level_decimation);
    assign tap_threshold   = 9'sd1 <<< ((tap_decimation > 4'(DECIMATION_MAX)) ? 4'(DECIMATION_MAX)
                                                                               : tap_decimation);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            level_agree_r    <= '0;
            level_disagree_r <= '0;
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
            was_adapting     <= adapting;
            level_agree_r    <= level_agree;
            level_disagree_r <= level_disagree;
            tap_vote_r       <= tap_vote;
            turn_voted       <= turn;
            voted_tap        <= served_tap;
            voted            <= serving;
            vote_valid       <= adapting && was_adapting;
            level_write      <= 1'b0;
            tap_write        <= 1'b0;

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
                level_next = level_sum + 9'sd0 + $signed({3'b000, level_agree_r}) - $signed({3'b000, level_disagree_r});
                if (level_words != 7'(LEVEL_MIN_WORDS))
                    level_words <= level_words + 7'd1;

                // A level phase ends with no level write in flight, because the sequencer captures
                // the threshold in the word after done.
                finishing = run_level && level_words == 7'(LEVEL_MIN_WORDS)
                         && reversals >= 4'(LEVEL_REVERSALS);
                if (done || finishing)
                    level_sum <= '0;
                else if (level_next >= level_threshold || level_next <= -level_threshold) begin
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
                        tap_write   <= 1'b1;
                        tap_lower   <= lower;
                        written_tap <= voted_tap;
                        tap_leak    <= leak_shift <= 4'(LEAK_BITS) && carry[leak_shift[2:0]];
                        updates[turn_voted[1:0]] <= updates[turn_voted[1:0]] ^ carry[LEAK_BITS-1:0];
                        tap_sum[turn_voted[1:0]] <= '0;
                    end else
                        tap_sum[turn_voted[1:0]] <= tap_next;
                end
            end
        end

    // An update goes out the cycle after its decision, from the code as it stands then: the leak's LSB
    // toward zero, when one is due, and the step. A tap is served one word in three or five, so its
    // code has settled from its last write. Nothing is written outside the phases that adapt.
    always_comb begin
        logic signed [8:0] level_moved, weight;
        logic signed [CODE_BITS-1:0] code;
        logic signed [4:0] delta;
        code  = code_of(codes, 1 + int'(written_tap));
        delta = (tap_lower ? -5'(lms_step) : 5'(lms_step))
              + ((tap_leak && code != 0) ? (code[CODE_BITS-1] ? 5'sd1 : -5'sd1) : 5'sd0);
        weight = 9'(code) + 9'(delta);
        level_moved = 9'(code_of(codes, THRESHOLD)) + (level_up ? 9'sd1 : -9'sd1);
        lms_we  = '0;
        lms_out = '0;
        for (int k = 0; k < 5; k++) begin
            lms_we[1 + k] = adapting && tap_write && written_tap == 3'(k);
            lms_out[CODE_BITS * (1 + k) +: CODE_BITS] = clamp(weight, -9'(WEIGHT_TOP), 9'(WEIGHT_TOP));
        end
        lms_we[THRESHOLD] = adapting && level_write;
        lms_out[CODE_BITS * THRESHOLD +: CODE_BITS] = level_negative ? clamp(level_moved, -9'(LEVEL_TOP), 9'sd0)
                                                                     : clamp(level_moved, 9'sd0, 9'(LEVEL_TOP));
    end

    // the search registers its own writes
    assign code_we  = run_search ? search_we : lms_we;
    assign code_out = run_search ? search_out : lms_out;

    eye_search search (
        .clk, .rst_n, .run(run_search), .cursor_tap, .search_window, .search_step, .search_passes,
        .word_misses(level_disagree_r), .codes, .code_we(search_we), .code_out(search_out),
        .done(search_done), .steps(search_steps)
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
    input  logic [5:0]  word_misses,
    input  logic [CODE_BUS-1:0]   codes,
    output logic [CODE_COUNT-1:0] code_we,
    output logic [CODE_BUS-1:0]   code_out,
    output logic        done,
    output logic [15:0] steps
);
    localparam int THRESHOLD = 7;
    localparam int LEVEL_TOP = 63;
    localparam int WEIGHT_TOP = 31;
    localparam int WINDOW_MAX = 127;
    localparam int COUNT_BITS = $clog2(32 * WINDOW_MAX + 1);
    localparam int SETTLE_WORDS = 4;
    localparam int CANDIDATES = 32;
    localparam logic [2:0] IDLE = 3'd0, APPLY = 3'd1, SETTLE = 3'd2, MEASURE = 3'd3, FINISH = 3'd4;
    localparam logic [1:0] FIND = 2'd0, BASE = 2'd1, TRY = 2'd2;

    logic [2:0]  state;
    logic [1:0]  purpose;
    logic        was_run;
    logic signed [CODE_BITS-1:0] level;
    logic signed [CODE_BITS-1:0] base [5];
    logic signed [CODE_BITS-1:0] trial [5];
    logic        legal;
    logic [4:0]  candidate;
    logic [5:0]  refusals;
    logic [2:0]  pass;
    logic        write_base;
    logic [COUNT_BITS-1:0] baseline;
    logic [COUNT_BITS-1:0] misses;
    logic [6:0]  window;
    logic [6:0]  window_words;
    logic [2:0]  settle;
    logic [COUNT_BITS-1:0] total;

    // A word's misses come counted from the level's population count, registered, and are added a word
    // after the word arrives, which keeps the count out of the search's decisions. The writes go out a
    // cycle after their decision, so a code still reaches the counted words after the four settling
    // words. A window longer than 127 words acts as 127, which counts every PRBS7 position exactly 32
    // times, so the counts need 12 bits.
    assign window_words = (search_window > 8'(WINDOW_MAX)) ? 7'(WINDOW_MAX) : search_window[6:0];
    assign total = misses + COUNT_BITS'(word_misses);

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
            if (value > 8'(WEIGHT_TOP) || value < -8'(WEIGHT_TOP))
                legal = 1'b0;
            trial[k] = CODE_BITS'(value);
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
                    base[k] <= code_of(codes, 1 + k);
                level     <= code_of(codes, THRESHOLD);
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
                        if (window + 7'd1 < window_words) begin
                            misses <= total;
                            window <= window + 7'd1;
                        end else begin
                            settle <= '0;
                            state  <= SETTLE;
                            case (purpose)
                                FIND:
                                    if (total != 0 && level > 0) begin
                                        level <= level - CODE_BITS'(1);
                                        code_we[THRESHOLD] <= 1'b1;
                                    end else begin
                                        // one step above the lowest +1 level, which may be the end stop
                                        purpose <= BASE;
                                        if (level < CODE_BITS'(LEVEL_TOP)) begin
                                            level <= level + CODE_BITS'(1);
                                            code_we[THRESHOLD] <= 1'b1;
                                        end
                                    end
                                BASE:
                                    if (total == 0 && level < CODE_BITS'(LEVEL_TOP)) begin
                                        level <= level + CODE_BITS'(1);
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
                                        if (total == 0 && level < CODE_BITS'(LEVEL_TOP)) begin
                                            purpose <= BASE;
                                            level <= level + CODE_BITS'(1);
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
