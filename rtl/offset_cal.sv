// With every weight at zero, offset calibration moves the summer trim first, one step per measurement,
// against the ones of all four slicers together, and then each slicer trim until its own decisions
// balance. Last, with the cursor tap alone at its code, all four trims move together until the data
// decisions over a PRBS window balance, which takes out the offset that the cursor tap adds. A code is
// settled after three reversals, and a code at an end stop that still wants to go on is a failure.
module offset_cal
    import common_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run_summer,
    input  logic        run_slicers,
    input  logic        run_cursor,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    input  logic [83:0] codes,
    output logic [11:0] code_we,
    output logic [83:0] code_out,
    output logic        done,
    output logic        fail
);
    // a code reaches the words about three word cycles after it changes
    localparam int SETTLE_WORDS = 4;
    localparam int REVERSALS = 3;
    localparam int SUMMER = 6, THRESHOLD = 7, FIRST_SLICER = 8;

    logic [2:0]  wait_count;
    logic        measuring_second;
    logic [1:0]  reversals [5];
    logic [4:0]  last_down;
    logic [4:0]  moved;
    logic [5:0]  slicer_first [4];
    logic [5:0]  slicer_ones [4];
    logic [6:0]  summer_ones;
    logic        active;
    logic [2:0]  was_running;
    logic [8:0]  window_ones;
    logic [2:0]  window_words;

    // even bits come from half 0, odd bits from half 1
    function automatic logic [15:0] half_bits(input logic [31:0] word, input int half);
        logic [31:0] masked;
        masked = (half == 0) ? (word & 32'h5555_5555) : ((word >> 1) & 32'h5555_5555);
        return {masked[30], masked[28], masked[26], masked[24], masked[22], masked[20], masked[18], masked[16],
                masked[14], masked[12], masked[10], masked[8], masked[6], masked[4], masked[2], masked[0]};
    endfunction

    assign active = run_summer || run_slicers || run_cursor;

    always_comb begin
        logic [4:0] data0, error0, data1, error1;
        data0  = ones16(half_bits(data_word, 0));
        error0 = ones16(half_bits(error_word, 0));
        data1  = ones16(half_bits(data_word, 1));
        error1 = ones16(half_bits(error_word, 1));
        slicer_ones[0] = data0;
        slicer_ones[1] = error0;
        slicer_ones[2] = data1;
        slicer_ones[3] = error1;
        summer_ones = 7'(data0) + 7'(error0) + 7'(data1) + 7'(error1);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            wait_count       <= '0;
            measuring_second <= 1'b0;
            last_down        <= '0;
            moved            <= '0;
            window_ones      <= '0;
            window_words     <= '0;
            code_we          <= '0;
            done             <= 1'b0;
            fail             <= 1'b0;
            was_running      <= '0;
            for (int i = 0; i < 5; i++)
                reversals[i] <= '0;
            for (int i = 0; i < 4; i++)
                slicer_first[i] <= '0;
        end else begin
            code_we    <= '0;
            was_running <= {run_cursor, run_slicers, run_summer};
            if (!active) begin
                done       <= 1'b0;
                fail       <= 1'b0;
                wait_count <= '0;
                moved      <= '0;
                for (int i = 0; i < 5; i++)
                    reversals[i] <= '0;
            end else if (was_running != {run_cursor, run_slicers, run_summer}) begin
                // threshold to zero at the start, so the error slicers balance as the data slicers do
                code_we[THRESHOLD] <= 1'b1;
                wait_count         <= '0;
                measuring_second   <= 1'b0;
                window_ones        <= '0;
                window_words       <= '0;
                moved              <= '0;
                done               <= 1'b0;
                fail               <= 1'b0;
                for (int i = 0; i < 5; i++)
                    reversals[i] <= '0;
            end else if (done || fail) begin
                ;
            end else if (wait_count != 3'(SETTLE_WORDS)) begin
                wait_count <= wait_count + 3'd1;
            end else if (run_summer) begin
                logic signed [6:0] trim;
                logic down;
                logic [1:0] count;
                trim  = code_of(codes, SUMMER);
                count = reversals[4];
                down  = summer_ones > 7'd32;
                wait_count <= '0;
                // a positive summer trim raises the summer, so too many ones lower it
                if (summer_ones == 7'd32)
                    count = count + 2'd1;
                else if ((down && trim == -7'sd63) || (!down && trim == 7'sd63))
                    fail <= 1'b1;
                else begin
                    code_we[SUMMER] <= 1'b1;
                    moved[4]        <= 1'b1;
                    last_down[4]    <= down;
                    if (moved[4] && down != last_down[4])
                        count = count + 2'd1;
                end
                reversals[4] <= count;
                if (count == 2'(REVERSALS))
                    done <= 1'b1;
            end else if (run_cursor) begin
                // eight words of data decisions, 256 bits, balanced at 128 ones
                logic [8:0] ones;
                ones = window_ones + 9'(slicer_ones[0]) + 9'(slicer_ones[2]);
                if (window_words != 3'd7) begin
                    window_ones  <= ones;
                    window_words <= window_words + 3'd1;
                end else begin
                    logic down, stop;
                    logic [1:0] count;
                    window_ones  <= '0;
                    window_words <= '0;
                    wait_count   <= '0;
                    count = reversals[4];
                    down  = ones > 9'd128;
                    stop  = 1'b0;
                    for (int i = 0; i < 4; i++) begin
                        logic signed [6:0] trim;
                        trim = code_of(codes, FIRST_SLICER + i);
                        if ((down && trim == -7'sd63) || (!down && trim == 7'sd63))
                            stop = 1'b1;
                    end
                    if (ones == 9'd128)
                        count = count + 2'd1;
                    else if (stop)
                        fail <= 1'b1;
                    else begin
                        for (int i = 0; i < 4; i++)
                            code_we[FIRST_SLICER + i] <= 1'b1;
                        moved[4]     <= 1'b1;
                        last_down[4] <= down;
                        if (moved[4] && down != last_down[4])
                            count = count + 2'd1;
                    end
                    reversals[4] <= count;
                    if (count == 2'(REVERSALS))
                        done <= 1'b1;
                end
            end else if (!measuring_second) begin
                // slicers: two words a measurement, 32 decisions each, balanced at 16 ones
                measuring_second <= 1'b1;
                for (int i = 0; i < 4; i++)
                    slicer_first[i] <= slicer_ones[i];
            end else begin
                logic all_settled;
                measuring_second <= 1'b0;
                wait_count       <= '0;
                all_settled = 1'b1;
                for (int i = 0; i < 4; i++) begin
                    logic signed [6:0] trim;
                    logic [5:0] total;
                    logic down;
                    logic [1:0] count;
                    trim  = code_of(codes, FIRST_SLICER + i);
                    total = slicer_first[i] + slicer_ones[i];
                    count = reversals[i];
                    down  = total > 6'd16;
                    // a positive slicer trim favours ones, so too many ones lower it
                    if (count == 2'(REVERSALS))
                        ;
                    else if (total == 6'd16)
                        count = count + 2'd1;
                    else if ((down && trim == -7'sd63) || (!down && trim == 7'sd63))
                        fail <= 1'b1;
                    else begin
                        code_we[FIRST_SLICER + i] <= 1'b1;
                        moved[i]                  <= 1'b1;
                        last_down[i]              <= down;
                        if (moved[i] && down != last_down[i])
                            count = count + 2'd1;
                    end
                    reversals[i] <= count;
                    if (count != 2'(REVERSALS))
                        all_settled = 1'b0;
                end
                if (all_settled)
                    done <= 1'b1;
            end
        end

    // A write goes out the cycle after its decision, one step from the code in the direction that
    // last_down holds. The cursor step moves all four trims with the summer's direction bit, and the
    // threshold's write at the start of a step is zero.
    always_comb begin
        code_out = '0;
        code_out[7 * SUMMER +: 7] = code_of(codes, SUMMER) + (last_down[4] ? -7'sd1 : 7'sd1);
        for (int i = 0; i < 4; i++) begin
            logic down;
            down = run_cursor ? last_down[4] : last_down[i];
            code_out[7 * (FIRST_SLICER + i) +: 7] = code_of(codes, FIRST_SLICER + i)
                                                  + (down ? -7'sd1 : 7'sd1);
        end
    end
endmodule
