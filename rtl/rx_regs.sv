// Register block on the word clock. Every code of the slice is a register here: the engines write
// it through code_we while they train, a bus write overrides any code at any time, and a read returns
// what the slice is driven with. Each code is kept at its own width and goes out sign-extended on the
// code bus and on reads. A phase length or time-out is kept as its log2.
module rx_regs
    import common_pkg::*;
(
    input  logic         clk,
    input  logic         rst_n,

    // bus
    input  logic [5:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_wen,
    output logic [15:0]  reg_rdata,

    // codes: 0 delay trim, 1..5 weights, 6 summer trim, 7 threshold, 8..11 sd0 se0 sd1 se1
    input  logic [CODES-1:0]    code_we,
    input  logic [CODE_BUS-1:0] code_in,
    output logic [CODE_BUS-1:0] codes,

    // control
    output logic         start,
    output logic         check_restart,
    output logic         skip_cal,
    output logic         final_taps,
    output logic [2:0]   cursor_tap,
    output logic [2:0]   sampled_tap,
    output logic [4:0]   cursor_code,
    output logic [2:0]   lms_step,
    output logic [3:0]   tap_decimation,
    output logic [3:0]   level_decimation,
    output logic [3:0]   leak_shift,
    output logic [7:0]   search_window,
    output logic [2:0]   search_step,
    output logic [2:0]   search_passes,
    output logic         skip_search,
    output logic [15:0]  timeout_cal,
    output logic [15:0]  lms_words,
    output logic [15:0]  timeout_lms,
    output logic [15:0]  timeout_search,
    output logic [15:0]  timeout_level,
    output logic [15:0]  check_words,
    output logic [15:0]  timeout_check,
    output logic [7:0]   trim_ratio,

    // status
    input  logic [15:0]  status,
    input  logic [15:0]  prbs_errors,
    input  logic [15:0]  prbs_words,
    input  logic [6:0]   level_pos,
    input  logic [6:0]   level_neg,
    input  logic [15:0]  search_steps,
    input  logic [15:0]  word_count
);
    localparam logic [5:0] CTRL = 6'h00, STATUS = 6'h01, CODE0 = 6'h02, CURSOR = 6'h0e, LMS = 6'h0f,
        SEARCH = 6'h10, T_CAL = 6'h11, T_CHECK = 6'h17, RATIO = 6'h18, ERRORS = 6'h19,
        WORDS = 6'h1a, LEVEL_P = 6'h1b, LEVEL_N = 6'h1c, STEPS = 6'h1d, CYCLES = 6'h1e;
    localparam int LENGTHS = 7;

    logic [3:0]        delay_trim;
    logic signed [5:0] weight [5];
    logic signed [6:0] summer_trim, threshold;
    logic signed [7:0] slicer_trim [4];
    logic [3:0]        length_log2 [LENGTHS];
    logic signed [7:0] bus_value, bus_weight, bus_middle, bus_slicer;
    logic [5:0]        code_index, length_index;

    // A bus write is held to the code's range: a weight stops at +-31, the summer trim and the
    // threshold at +-63 and a slicer trim at +-127. The engines keep their own writes in range.
    assign bus_value  = reg_wdata[7:0];
    assign bus_weight = (bus_value > 8'sd31) ? 8'sd31 : (bus_value < -8'sd31) ? -8'sd31 : bus_value;
    assign bus_middle = (bus_value > 8'sd63) ? 8'sd63 : (bus_value < -8'sd63) ? -8'sd63 : bus_value;
    assign bus_slicer = (bus_value == -8'sd128) ? -8'sd127 : bus_value;

    assign code_index   = reg_addr - CODE0;
    assign length_index = reg_addr - T_CAL;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            delay_trim  <= 4'd8;
            for (int k = 0; k < 5; k++)
                weight[k] <= '0;
            weight[1]   <= 6'sd21;
            summer_trim <= '0;
            threshold   <= '0;
            for (int i = 0; i < 4; i++)
                slicer_trim[i] <= '0;
            start            <= 1'b0;
            check_restart    <= 1'b0;
            skip_cal         <= 1'b0;
            final_taps       <= 1'b0;
            cursor_tap       <= 3'd1;
            sampled_tap      <= 3'd1;
            cursor_code      <= 5'd21;
            lms_step         <= 3'd1;
            // Votes of 2^2 let the sign leak settle the three adaptive taps within the LMS phase.
            // Half-UI taps leave LMS a valley of equal solutions, and at 2^3 the leak crossed it too
            // slowly for two start points to meet.
            tap_decimation   <= 4'd2;
            level_decimation <= 4'd4;
            leak_shift       <= 4'd1;
            search_window    <= 8'd32;
            search_step      <= 3'd2;
            // three passes, because the search raises the sampled tap from half the cursor's code
            search_passes    <= 3'd3;
            skip_search      <= 1'b0;
            trim_ratio       <= 8'd19;
            // Offset calibration walks the four slicers in turn, each up to 127 steps of six words
            // (four to settle, two to measure) and a few more to settle its reversals, about 3,100
            // words, so its time-out is 2^12.
            length_log2[0] <= 4'd12;
            // A served tap votes on 8 bits every third word (every fifth with four taps served). The
            // logic bench measured 9.4 to 18.4 words per LSB on w2, the tap that travels, at tt, ss
            // and ff, so full scale (31 LSB) takes at most about 570 words, and twice that is 1,140.
            // The LMS phase is 2^11 words and its time-out twice that.
            length_log2[1] <= 4'd11;
            length_log2[2] <= 4'd12;
            length_log2[3] <= 4'd14;
            length_log2[4] <= 4'd10;
            length_log2[5] <= 4'd6;
            length_log2[6] <= 4'd8;
        end else begin
            start         <= 1'b0;
            check_restart <= 1'b0;

            // engine writes, then a bus write over them
            if (code_we[DELAY_TRIM])
                delay_trim <= code_in[CODE_BITS * DELAY_TRIM +: 4];
            for (int k = 0; k < 5; k++)
                if (code_we[FIRST_WEIGHT + k])
                    weight[k] <= code_in[CODE_BITS * (FIRST_WEIGHT + k) +: 6];
            if (code_we[SUMMER])
                summer_trim <= code_in[CODE_BITS * SUMMER +: 7];
            if (code_we[THRESHOLD])
                threshold <= code_in[CODE_BITS * THRESHOLD +: 7];
            for (int i = 0; i < 4; i++)
                if (code_we[FIRST_SLICER + i])
                    slicer_trim[i] <= code_in[CODE_BITS * (FIRST_SLICER + i) +: 8];

            if (reg_wen)
                case (reg_addr)
                    CTRL: begin
                        start         <= reg_wdata[0];
                        skip_cal      <= reg_wdata[1];
                        final_taps    <= reg_wdata[2];
                        check_restart <= reg_wdata[3];
                        skip_search   <= reg_wdata[4];
                    end
                    CODE0 + 6'(DELAY_TRIM):     delay_trim     <= reg_wdata[3:0];
                    CODE0 + 6'(FIRST_WEIGHT):   weight[0]      <= 6'(bus_weight);
                    CODE0 + 6'(FIRST_WEIGHT + 1): weight[1]    <= 6'(bus_weight);
                    CODE0 + 6'(FIRST_WEIGHT + 2): weight[2]    <= 6'(bus_weight);
                    CODE0 + 6'(FIRST_WEIGHT + 3): weight[3]    <= 6'(bus_weight);
                    CODE0 + 6'(FIRST_WEIGHT + 4): weight[4]    <= 6'(bus_weight);
                    CODE0 + 6'(SUMMER):         summer_trim    <= 7'(bus_middle);
                    CODE0 + 6'(THRESHOLD):      threshold      <= 7'(bus_middle);
                    CODE0 + 6'(FIRST_SLICER):     slicer_trim[0] <= bus_slicer;
                    CODE0 + 6'(FIRST_SLICER + 1): slicer_trim[1] <= bus_slicer;
                    CODE0 + 6'(FIRST_SLICER + 2): slicer_trim[2] <= bus_slicer;
                    CODE0 + 6'(FIRST_SLICER + 3): slicer_trim[3] <= bus_slicer;
                    CURSOR: begin
                        cursor_tap  <= (reg_wdata[2:0] > 3'd4) ? 3'd4 : reg_wdata[2:0];
                        sampled_tap <= (reg_wdata[6:4] > 3'd4) ? 3'd4 : reg_wdata[6:4];
                        cursor_code <= reg_wdata[12:8];
                    end
                    LMS: begin
                        lms_step         <= reg_wdata[2:0];
                        tap_decimation   <= reg_wdata[7:4];
                        level_decimation <= reg_wdata[11:8];
                        leak_shift       <= reg_wdata[15:12];
                    end
                    SEARCH: begin
                        search_window <= reg_wdata[7:0];
                        search_step   <= reg_wdata[10:8];
                        search_passes <= reg_wdata[14:12];
                    end
                    RATIO: trim_ratio <= reg_wdata[7:0];
                    default:
                        if (reg_addr >= T_CAL && reg_addr <= T_CHECK)
                            length_log2[length_index] <= reg_wdata[3:0];
                endcase
        end

    // code bus
    always_comb begin
        codes = '0;
        codes[CODE_BITS * DELAY_TRIM +: CODE_BITS] = CODE_BITS'(delay_trim);
        for (int k = 0; k < 5; k++)
            codes[CODE_BITS * (FIRST_WEIGHT + k) +: CODE_BITS] = CODE_BITS'(weight[k]);
        codes[CODE_BITS * SUMMER +: CODE_BITS]    = CODE_BITS'(summer_trim);
        codes[CODE_BITS * THRESHOLD +: CODE_BITS] = CODE_BITS'(threshold);
        for (int i = 0; i < 4; i++)
            codes[CODE_BITS * (FIRST_SLICER + i) +: CODE_BITS] = CODE_BITS'(slicer_trim[i]);
    end

    assign timeout_cal    = 16'd1 << length_log2[0];
    assign lms_words      = 16'd1 << length_log2[1];
    assign timeout_lms    = 16'd1 << length_log2[2];
    assign timeout_search = 16'd1 << length_log2[3];
    assign timeout_level  = 16'd1 << length_log2[4];
    assign check_words    = 16'd1 << length_log2[5];
    assign timeout_check  = 16'd1 << length_log2[6];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                CTRL:    reg_rdata <= {11'd0, skip_search, 1'b0, final_taps, skip_cal, 1'b0};
                STATUS:  reg_rdata <= status;
                CODE0 + 6'(DELAY_TRIM):       reg_rdata <= {12'd0, delay_trim};
                CODE0 + 6'(FIRST_WEIGHT):     reg_rdata <= 16'(weight[0]);
                CODE0 + 6'(FIRST_WEIGHT + 1): reg_rdata <= 16'(weight[1]);
                CODE0 + 6'(FIRST_WEIGHT + 2): reg_rdata <= 16'(weight[2]);
                CODE0 + 6'(FIRST_WEIGHT + 3): reg_rdata <= 16'(weight[3]);
                CODE0 + 6'(FIRST_WEIGHT + 4): reg_rdata <= 16'(weight[4]);
                CODE0 + 6'(SUMMER):           reg_rdata <= 16'(summer_trim);
                CODE0 + 6'(THRESHOLD):        reg_rdata <= 16'(threshold);
                CODE0 + 6'(FIRST_SLICER):     reg_rdata <= 16'(slicer_trim[0]);
                CODE0 + 6'(FIRST_SLICER + 1): reg_rdata <= 16'(slicer_trim[1]);
                CODE0 + 6'(FIRST_SLICER + 2): reg_rdata <= 16'(slicer_trim[2]);
                CODE0 + 6'(FIRST_SLICER + 3): reg_rdata <= 16'(slicer_trim[3]);
                CURSOR:  reg_rdata <= {3'd0, cursor_code, 1'b0, sampled_tap, 1'b0, cursor_tap};
                LMS:     reg_rdata <= {leak_shift, level_decimation, tap_decimation, 1'b0, lms_step};
                SEARCH:  reg_rdata <= {1'b0, search_passes, 1'b0, search_step, search_window};
                T_CAL:       reg_rdata <= {12'd0, length_log2[0]};
                T_CAL + 6'd1: reg_rdata <= {12'd0, length_log2[1]};
                T_CAL + 6'd2: reg_rdata <= {12'd0, length_log2[2]};
                T_CAL + 6'd3: reg_rdata <= {12'd0, length_log2[3]};
                T_CAL + 6'd4: reg_rdata <= {12'd0, length_log2[4]};
                T_CAL + 6'd5: reg_rdata <= {12'd0, length_log2[5]};
                T_CHECK:      reg_rdata <= {12'd0, length_log2[6]};
                RATIO:   reg_rdata <= {8'd0, trim_ratio};
                ERRORS:  reg_rdata <= prbs_errors;
                WORDS:   reg_rdata <= prbs_words;
                LEVEL_P: reg_rdata <= 16'($signed(level_pos));
                LEVEL_N: reg_rdata <= 16'($signed(level_neg));
                STEPS:   reg_rdata <= search_steps;
                CYCLES:  reg_rdata <= word_count;
                default: reg_rdata <= 16'h0000;
            endcase
endmodule
