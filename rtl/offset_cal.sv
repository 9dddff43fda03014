// With every weight at zero, offset calibration moves the summer trim first, one step per measurement,
// against the ones of all four slicers together, and then each slicer trim in turn until its own
// decisions balance. Last, with the cursor tap alone at its code, all four trims move together until the
// data decisions over a PRBS window balance, which takes out the offset that the cursor tap adds. A walk
// is settled after three reversals, and a code at an end stop that still wants to go on is a failure.
// One population count and one adder serve every walk.
module offset_cal
    import common_pkg::*;
(
    input  logic                clk,
    input  logic                rst_n,
    input  logic                run_summer,
    input  logic                run_slicers,
    input  logic                run_cursor,
    input  logic [31:0]         data_word,
    input  logic [31:0]         error_word,
    input  logic [CODE_BUS-1:0] codes,
    output logic [CODES-1:0]    code_we,
    output logic [CODE_BUS-1:0] code_out,
    output logic                done,
    output logic                fail
);
    // a code reaches the words about three word cycles after it changes
    localparam int SETTLE_WORDS = 4;
    localparam int REVERSALS = 3;

    logic [2:0] wait_count;
    logic [3:0] window_words;
    logic [8:0] window_ones;
    logic [4:0] counted;
    logic [1:0] half;
    logic [1:0] slicer;
    logic [2:0] target;
    logic [1:0] reversals;
    logic [1:0] spread;
    logic       last_down, moved;
    logic       active;
    logic [2:0] was_running;
    logic [3:0] at_top, at_bottom;
    logic       summer_top, summer_bottom;
    logic signed [CODE_BITS-1:0] stepped;

    assign active = run_summer || run_slicers || run_cursor;

    // A word counts one slicer's 16 decisions: a slicer's own over two words, each slicer in turn over
    // four words for the summer, and sd0 then sd1 over eight words each for the cursor step. The cursor
    // step takes its halves in blocks because alternate words meet some PRBS7 positions four times and
    // others never, which moved its count of 256 by up to five on the pattern alone.
    assign half = run_slicers ? slicer : run_summer ? window_words[1:0] : {window_words[3], 1'b0};

    always_comb begin
        logic [31:0] source;
        logic [15:0] bits;
        source = half[0] ? error_word : data_word;
        for (int i = 0; i < 16; i++)
            bits[i] = source[2 * i + int'(half[1])];
        counted = ones16(bits);
    end

    always_comb
        for (int i = 0; i < 4; i++) begin
            at_top[i]    = code_of(codes, FIRST_SLICER + i) == 8'sd127;
            at_bottom[i] = code_of(codes, FIRST_SLICER + i) == -8'sd127;
        end
    assign summer_top    = code_of(codes, SUMMER) == 8'sd63;
    assign summer_bottom = code_of(codes, SUMMER) == -8'sd63;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wait_count   <= '0;
            window_words <= '0;
            window_ones  <= '0;
            slicer       <= '0;
            target       <= '0;
            reversals    <= '0;
            last_down    <= 1'b0;
            moved        <= 1'b0;
            spread       <= '0;
            code_we      <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
            was_running  <= '0;
        end else begin
            code_we     <= '0;
            was_running <= {run_cursor, run_slicers, run_summer};

            // A cursor step writes slicer 0 and then the other three, one a word. These writes finish
            // even when the step ends the walk.
            if (spread != 2'd0) begin
                code_we[FIRST_SLICER + 4 - int'(spread)] <= 1'b1;
                target <= 3'(3'd4 - 3'(spread));
                spread <= spread - 2'd1;
            end

            if (!active || was_running != {run_cursor, run_slicers, run_summer}) begin
                // threshold to zero at the start, so the error slicers balance as the data slicers do
                code_we[THRESHOLD] <= active;
                wait_count   <= '0;
                window_words <= '0;
                window_ones  <= '0;
                slicer       <= '0;
                reversals    <= '0;
                moved        <= 1'b0;
                done         <= 1'b0;
                fail         <= 1'b0;
            end else if (done || fail) begin
                ;
            end else if (wait_count != 3'(run_cursor ? SETTLE_WORDS + 3 : SETTLE_WORDS)) begin
                // a cursor step settles from its last write, three words after its first
                wait_count <= wait_count + 3'd1;
            end else begin
                logic [8:0] ones, balance;
                logic [3:0] last_word;
                ones      = window_ones + 9'(counted);
                last_word = run_cursor ? 4'd15 : run_summer ? 4'd3 : 4'd1;
                balance   = run_cursor ? 9'd128 : run_summer ? 9'd32 : 9'd16;
                if (window_words != last_word) begin
                    window_ones  <= ones;
                    window_words <= window_words + 4'd1;
                end else begin
                    logic down, stop;
                    logic [1:0] count;
                    window_ones  <= '0;
                    window_words <= '0;
                    wait_count   <= '0;
                    count = reversals;
                    // too many ones lower the trim: a positive trim raises the summer or favours ones
                    down  = ones > balance;
                    if (run_summer)
                        stop = down ? summer_bottom : summer_top;
                    else if (run_slicers)
                        stop = down ? at_bottom[slicer] : at_top[slicer];
                    else
                        stop = down ? |at_bottom : |at_top;
                    if (ones == balance)
                        count = count + 2'd1;
                    else if (stop)
                        fail <= 1'b1;
                    else begin
                        code_we[run_summer ? SUMMER : FIRST_SLICER + int'(run_slicers ? slicer : 2'd0)] <= 1'b1;
                        target    <= run_summer ? 3'd4 : run_slicers ? 3'(slicer) : 3'd0;
                        spread    <= run_cursor ? 2'd3 : 2'd0;
                        moved     <= 1'b1;
                        last_down <= down;
                        if (moved && down != last_down)
                            count = count + 2'd1;
                    end
                    reversals <= count;
                    if (count == 2'(REVERSALS)) begin
                        if (run_slicers && slicer != 2'd3) begin
                            slicer    <= slicer + 2'd1;
                            reversals <= '0;
                            moved     <= 1'b0;
                        end else
                            done <= 1'b1;
                    end
                end
            end
        end

    // A write goes out the cycle after its decision, one step from the target code in the direction
    // that last_down holds, and the threshold's write at the start of a walk is zero.
    always_comb begin
        logic signed [CODE_BITS-1:0] code;
        case (target)
            3'd0:    code = code_of(codes, FIRST_SLICER);
            3'd1:    code = code_of(codes, FIRST_SLICER + 1);
            3'd2:    code = code_of(codes, FIRST_SLICER + 2);
            3'd3:    code = code_of(codes, FIRST_SLICER + 3);
            default: code = code_of(codes, SUMMER);
        endcase
        stepped = code + (last_down ? -8'sd1 : 8'sd1);
    end

    always_comb begin
        code_out = '0;
        code_out[CODE_BITS * SUMMER +: CODE_BITS] = stepped;
        for (int i = 0; i < 4; i++)
            code_out[CODE_BITS * (FIRST_SLICER + i) +: CODE_BITS] = stepped;
    end
endmodule
