// Register block on the word clock. Every code of the slice is a register here: the engines write
// it through code_we while they train, a bus write overrides any code at any time, and a read returns
// what the slice is driven with. Codes are signed (two's complement), sign-extended on reads.
module rx_regs (
    input  logic         clk,
    input  logic         rst_n,

    // bus
    input  logic [5:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_wen,
    output logic [15:0]  reg_rdata,

    // codes: 0 delay trim, 1..5 weights, 6 summer trim, 7 threshold, 8..11 sd0 se0 sd1 se1
    input  logic [11:0]  code_we,
    input  logic [83:0]  code_in,
    output logic [83:0]  codes,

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
        SEARCH = 6'h10, T_CAL = 6'h11, L_WORDS = 6'h12, T_LMS = 6'h13, T_SEARCH = 6'h14,
        T_LEVEL = 6'h15, C_WORDS = 6'h16, T_CHECK = 6'h17, RATIO = 6'h18, ERRORS = 6'h19,
        WORDS = 6'h1a, LEVEL_P = 6'h1b, LEVEL_N = 6'h1c, STEPS = 6'h1d, CYCLES = 6'h1e;

    logic signed [6:0] code [12];
    logic [5:0] code_index;

    logic signed [6:0] bus_code [3];

    // A bus write is held to the code's range: the delay trim takes four bits, a weight stops at
    // +-31 and a trim or the threshold at +-63. The engines keep their own writes in range.
    always_comb begin
        logic signed [6:0] value;
        value = reg_wdata[6:0];
        bus_code[0] = value & 7'h0f;
        bus_code[1] = (value > 7'sd31) ? 7'sd31 : (value < -7'sd31) ? -7'sd31 : value;
        bus_code[2] = (value == -7'sd64) ? -7'sd63 : value;
    end

    assign code_index = reg_addr - CODE0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 12; i++)
                code[i] <= '0;
            code[0]          <= 7'sd8;
            code[2]          <= 7'sd21;
            start            <= 1'b0;
            check_restart    <= 1'b0;
            skip_cal         <= 1'b0;
            final_taps       <= 1'b0;
            cursor_tap       <= 3'd1;
            sampled_tap      <= 3'd1;
            cursor_code      <= 5'd21;
            lms_step         <= 3'd1;
            tap_decimation   <= 4'd3;
            level_decimation <= 4'd4;
            leak_shift       <= 4'd1;
            search_window    <= 8'd32;
            search_step      <= 3'd2;
            search_passes    <= 3'd2;
            skip_search      <= 1'b0;
            timeout_cal      <= 16'd1024;
            // A served tap votes on 8 bits every third word (every fifth with four taps served). The
            // logic bench measured 16 to 28 words per LSB on the taps that travel (w2, w3) at tt, ss
            // and ff, so full scale (31 LSB) takes at most about 870 words, and twice that is 1,740.
            // lms_words stays at 2048 and its time-out at twice that.
            lms_words        <= 16'd2048;
            timeout_lms      <= 16'd4096;
            timeout_search   <= 16'd16384;
            timeout_level    <= 16'd1024;
            check_words      <= 16'd64;
            timeout_check    <= 16'd256;
            trim_ratio       <= 8'd19;
        end else begin
            start         <= 1'b0;
            check_restart <= 1'b0;
            // a bus write wins over an engine's
            for (int i = 0; i < 12; i++) begin
                logic bus_write;
                bus_write = reg_wen && reg_addr == CODE0 + 6'(i);
                if (bus_write)
                    code[i] <= bus_code[(i == 0) ? 0 : (i <= 5) ? 1 : 2];
                else if (code_we[i])
                    code[i] <= code_in[7 * i +: 7];
            end
            if (reg_wen) begin
                case (reg_addr)
                    CTRL: begin
                        start         <= reg_wdata[0];
                        check_restart <= reg_wdata[3];
                        skip_cal   <= reg_wdata[1];
                        final_taps    <= reg_wdata[2];
                        skip_search   <= reg_wdata[4];
                    end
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
                    T_CAL:    timeout_cal    <= reg_wdata;
                    L_WORDS:  lms_words      <= reg_wdata;
                    T_LMS:    timeout_lms    <= reg_wdata;
                    T_SEARCH: timeout_search <= reg_wdata;
                    T_LEVEL:  timeout_level  <= reg_wdata;
                    C_WORDS:  check_words    <= reg_wdata;
                    T_CHECK:  timeout_check  <= reg_wdata;
                    RATIO:    trim_ratio     <= reg_wdata[7:0];
                    default: ;
                endcase
            end
        end

    always_comb
        for (int i = 0; i < 12; i++)
            codes[7 * i +: 7] = code[i];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else if (reg_addr >= CODE0 && reg_addr < CODE0 + 6'd12)
            reg_rdata <= {{9{code[code_index][6]}}, code[code_index]};
        else
            case (reg_addr)
                CTRL:     reg_rdata <= {11'd0, skip_search, 1'b0, final_taps, skip_cal, 1'b0};
                STATUS:   reg_rdata <= status;
                CURSOR:   reg_rdata <= {3'd0, cursor_code, 1'b0, sampled_tap, 1'b0, cursor_tap};
                LMS:      reg_rdata <= {leak_shift, level_decimation, tap_decimation, 1'b0, lms_step};
                SEARCH:   reg_rdata <= {1'b0, search_passes, 1'b0, search_step, search_window};
                T_CAL:    reg_rdata <= timeout_cal;
                L_WORDS:  reg_rdata <= lms_words;
                T_LMS:    reg_rdata <= timeout_lms;
                T_SEARCH: reg_rdata <= timeout_search;
                T_LEVEL:  reg_rdata <= timeout_level;
                C_WORDS:  reg_rdata <= check_words;
                T_CHECK:  reg_rdata <= timeout_check;
                RATIO:    reg_rdata <= {8'd0, trim_ratio};
                ERRORS:   reg_rdata <= prbs_errors;
                WORDS:    reg_rdata <= prbs_words;
                LEVEL_P:  reg_rdata <= {{9{level_pos[6]}}, level_pos};
                LEVEL_N:  reg_rdata <= {{9{level_neg[6]}}, level_neg};
                STEPS:    reg_rdata <= search_steps;
                CYCLES:   reg_rdata <= word_count;
                default:  reg_rdata <= 16'h0000;
            endcase
endmodule
