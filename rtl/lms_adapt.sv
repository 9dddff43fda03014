// Tap and level adaptation on the word clock. Sign-sign LMS moves the level (threshold) and the adaptive
// taps on samples whose data bit matches the threshold's sign, with the cursor tap held and the sampled
// tap (whose pulse peaks at the sampling instant) left to the search. A regressor is the decision at the
// tap's whole-UI offset from the sampled tap, or the shared sign of the two decisions around a half-UI
// offset (skipped when they differ), and each adaptive tap leaks one LSB toward zero every 2^leak_shift words.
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
    input  logic [15:0] lms_words,
    input  logic [7:0]  search_window,
    input  logic [2:0]  search_step,
    input  logic [2:0]  search_passes,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    input  logic [83:0] codes,
    output logic [11:0] code_we,
    output logic [83:0] code_out,
    output logic        done,
    output logic [15:0] search_steps
);
    localparam int THRESHOLD = 7;
    localparam int LEVEL_REVERSALS = 8;
    localparam int LEVEL_MIN_WORDS = 64;

    logic [31:0] prev_data, prev_error, hist_data;
    logic signed [6:0] level_vote, level_vote_r;
    logic signed [6:0] tap_vote [5];
    logic signed [6:0] tap_vote_r [5];
    logic        vote_valid;
    logic signed [11:0] level_sum;
    logic signed [11:0] tap_sum [5];
    logic [15:0] leak_count;
    logic [15:0] word_count;
    logic [3:0]  reversals;
    logic        last_up, moved;
    logic        adapting, was_adapting;
    logic [11:0] search_we;
    logic [83:0] search_out;
    logic        search_done;

    function automatic logic signed [6:0] clamp(input logic signed [8:0] value, input logic signed [8:0] low,
                                                input logic signed [8:0] high);
        if (value < low)  return 7'(low);
        if (value > high) return 7'(high);
        return 7'(value);
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            prev_data  <= '0;
            prev_error <= '0;
            hist_data  <= '0;
        end else begin
            prev_data  <= data_word;
            prev_error <= error_word;
            hist_data  <= prev_data;
        end

    // votes: +1 where a sample sits above its level, so the level goes up and an agreeing tap's weight
    // goes down; a tap's regressor sits (k - sampled_tap) half UIs before the decision, where
    // sampled_tap is the tap whose pulse peaks at the sampling instant
    always_comb begin
        logic [35:0] extended;
        logic [31:0] eligible;
        extended   = {data_word[1:0], prev_data, hist_data[31:30]};
        eligible   = level_negative ? ~prev_data : prev_data;
        level_vote = 7'(ones32(eligible & prev_error)) - 7'(ones32(eligible & ~prev_error));
        for (int k = 0; k < 5; k++) begin
            logic [31:0] agree, disagree;
            int half, early, late;
            half  = k - int'(sampled_tap);
            // extended[n + 2] is bit n of the previous word; both neighbours coincide at whole-UI offsets
            early = (half >= 0) ? (half + 1) / 2 : -((-half) / 2);
            late  = (half >= 0) ? half / 2 : -((-half + 1) / 2);
            begin
                logic [31:0] regressor, neighbour;
                regressor = 32'(extended >> (2 - late));
                neighbour = 32'(extended >> (2 - early));
                agree     = eligible & ~(regressor ^ neighbour) & ~(prev_error ^ regressor);
                disagree  = eligible & ~(regressor ^ neighbour) & (prev_error ^ regressor);
            end
            tap_vote[k] = 7'(ones32(agree)) - 7'(ones32(disagree));
        end
    end

    assign adapting = run_lms || run_level;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            level_vote_r <= '0;
            vote_valid   <= 1'b0;
            level_sum    <= '0;
            leak_count   <= '0;
            word_count   <= '0;
            reversals    <= '0;
            last_up      <= 1'b0;
            moved        <= 1'b0;
            was_adapting <= 1'b0;
            done         <= 1'b0;
            code_we      <= '0;
            code_out     <= '0;
            for (int k = 0; k < 5; k++) begin
                tap_vote_r[k] <= '0;
                tap_sum[k]    <= '0;
            end
        end else begin
            was_adapting <= adapting;
            level_vote_r <= level_vote;
            for (int k = 0; k < 5; k++)
                tap_vote_r[k] <= tap_vote[k];
            vote_valid <= adapting && was_adapting;
            code_we    <= run_search ? search_we : '0;
            code_out   <= search_out;

            if (!adapting) begin
                level_sum  <= '0;
                leak_count <= '0;
                word_count <= '0;
                reversals  <= '0;
                moved      <= 1'b0;
                done       <= run_search && search_done;
                for (int k = 0; k < 5; k++)
                    tap_sum[k] <= '0;
            end else if (vote_valid) begin
                logic signed [11:0] level_next;
                logic signed [6:0] threshold;
                logic leak;
                threshold  = code_of(codes, THRESHOLD);
                level_next = level_sum + 12'(level_vote_r);
                word_count <= (word_count == 16'hffff) ? word_count : word_count + 16'd1;

                // level
                if (level_next >= (12'sd1 <<< level_decimation) || level_next <= -(12'sd1 <<< level_decimation)) begin
                    logic up;
                    up = level_next > 0;
                    level_sum <= '0;
                    code_we[THRESHOLD] <= 1'b1;
                    if (level_negative)
                        code_out[7 * THRESHOLD +: 7] <= clamp(9'(threshold) + (up ? 9'sd1 : -9'sd1), -9'sd63, 9'sd0);
                    else
                        code_out[7 * THRESHOLD +: 7] <= clamp(9'(threshold) + (up ? 9'sd1 : -9'sd1), 9'sd0, 9'sd63);
                    moved   <= 1'b1;
                    last_up <= up;
                    if (moved && up != last_up && reversals != 4'hf)
                        reversals <= reversals + 4'd1;
                end else
                    level_sum <= level_next;

                // taps
                leak = leak_count == ((16'd1 << leak_shift) - 16'd1);
                leak_count <= leak ? '0 : leak_count + 16'd1;
                if (adapt_taps)
                    for (int k = 0; k < 5; k++) begin
                        logic signed [11:0] tap_next;
                        logic signed [8:0] weight;
                        weight   = 9'(code_of(codes, 1 + k));
                        tap_next = tap_sum[k] + 12'(tap_vote_r[k]);
                        // the sampled tap's regressor is the decision itself, which only the level can see
                        if (k != int'(cursor_tap) && k != int'(sampled_tap)) begin
                            if (tap_next >= (12'sd1 <<< tap_decimation)) begin
                                weight = weight - 9'(lms_step);
                                tap_next = '0;
                            end else if (tap_next <= -(12'sd1 <<< tap_decimation)) begin
                                weight = weight + 9'(lms_step);
                                tap_next = '0;
                            end
                            if (leak && weight > 0)
                                weight = weight - 9'sd1;
                            else if (leak && weight < 0)
                                weight = weight + 9'sd1;
                            if (weight != 9'(code_of(codes, 1 + k))) begin
                                code_we[1 + k]         <= 1'b1;
                                code_out[7 * (1 + k) +: 7] <= clamp(weight, -9'sd31, 9'sd31);
                            end
                        end
                        tap_sum[k] <= tap_next;
                    end

                // end of the phase
                if (run_lms)
                    done <= word_count >= lms_words;
                else
                    done <= word_count >= 16'(LEVEL_MIN_WORDS) && reversals >= 4'(LEVEL_REVERSALS);
            end
        end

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
    input  logic [83:0] codes,
    output logic [11:0] code_we,
    output logic [83:0] code_out,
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
    logic [15:0] baseline;
    logic [15:0] misses;
    logic [7:0]  window;
    logic [2:0]  settle;
    logic [5:0]  word_misses;
    logic [15:0] total;

    assign word_misses = ones32(data_word & ~error_word);
    assign total = misses + 16'(word_misses);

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
        for (int k = 0; k < 5; k++) begin
            logic signed [7:0] value;
            value = 8'(base[k]);
            if (k == physical_first)
                value = first_down ? value - 8'(search_step) : value + 8'(search_step);
            if (pair && k == physical_second)
                value = second_down ? value - 8'(search_step) : value + 8'(search_step);
            if (value > 8'sd31 || value < -8'sd31)
                legal = 1'b0;
            trial[k] = 7'(value);
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            purpose   <= FIND;
            was_run   <= 1'b0;
            level     <= '0;
            candidate <= '0;
            refusals  <= '0;
            pass      <= '0;
            baseline  <= '0;
            misses    <= '0;
            window    <= '0;
            settle    <= '0;
            steps     <= '0;
            done      <= 1'b0;
            code_we   <= '0;
            code_out  <= '0;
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
                    base[k] <= codes[7 * (1 + k) +: 7];
                level     <= codes[7 * THRESHOLD +: 7];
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
                            for (int k = 0; k < 5; k++) begin
                                code_we[1 + k]             <= 1'b1;
                                code_out[7 * (1 + k) +: 7] <= trial[k];
                            end
                            settle <= '0;
                            state  <= SETTLE;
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
                                        code_out[7 * THRESHOLD +: 7] <= level - 7'sd1;
                                    end else begin
                                        // one step above the lowest +1 level
                                        purpose <= BASE;
                                        level <= level + 7'sd1;
                                        code_we[THRESHOLD] <= 1'b1;
                                        code_out[7 * THRESHOLD +: 7] <= level + 7'sd1;
                                    end
                                BASE:
                                    if (total == 0 && level < 7'sd63) begin
                                        level <= level + 7'sd1;
                                        code_we[THRESHOLD] <= 1'b1;
                                        code_out[7 * THRESHOLD +: 7] <= level + 7'sd1;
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
                                            code_out[7 * THRESHOLD +: 7] <= level + 7'sd1;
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
                        for (int k = 0; k < 5; k++) begin
                            code_we[1 + k]             <= 1'b1;
                            code_out[7 * (1 + k) +: 7] <= base[k];
                        end
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                    default: ;
                endcase
        end

    // a new pass re-measures the count on the kept codes, which the settle puts back
    task automatic end_pass();
        for (int k = 0; k < 5; k++) begin
            code_we[1 + k]             <= 1'b1;
            code_out[7 * (1 + k) +: 7] <= base[k];
        end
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
