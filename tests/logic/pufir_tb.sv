// Testbench top for pufir_logic under cocotb: a 2 GHz ck2g, and a feeder that launches one 32-bit word
// of data and error decisions, written by the test once a word cycle, as nibbles on the falling edge.
`timescale 1ps / 1ps
module pufir_tb;
    logic        ck2g = 1'b0;
    logic        rst_n;
    logic [31:0] feed_data = '0;
    logic [31:0] feed_error = '0;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_wen = 1'b0;

    logic [31:0] shift_data = '0, shift_error = '0;
    logic [1:0]  feed_count = '0;
    logic [3:0]  q0 = '0, r0 = '0, q1 = '0, r1 = '0;

    logic        ck_word;
    logic [31:0] rx_data, rx_error;
    logic [15:0] reg_rdata;
    logic        train_busy, train_done, train_fail;
    logic [3:0]  dt;
    logic        w0s, w1s, w2s, w3s, w4s;
    logic [4:0]  w0b, w1b, w2b, w3b, w4b;
    logic [6:0]  st;
    logic [7:0]  sd0t, se0t, sd1t, se1t;
    logic        ths;
    logic [5:0]  thb;
    logic [79:0] code_pins;
    logic [191:0] outputs;

    always #250 ck2g = ~ck2g;

    always @(negedge ck2g) begin
        logic [7:0] data_byte, error_byte;
        if (feed_count == 2'd0) begin
            data_byte   = feed_data[7:0];
            error_byte  = feed_error[7:0];
            shift_data  <= feed_data >> 8;
            shift_error <= feed_error >> 8;
        end else begin
            data_byte   = shift_data[7:0];
            error_byte  = shift_error[7:0];
            shift_data  <= shift_data >> 8;
            shift_error <= shift_error >> 8;
        end
        feed_count <= feed_count + 2'd1;
        for (int i = 0; i < 4; i++) begin
            q0[i] <= data_byte[2 * i];
            q1[i] <= data_byte[2 * i + 1];
            r0[i] <= error_byte[2 * i];
            r1[i] <= error_byte[2 * i + 1];
        end
    end

    pufir_logic dut (.*);

    assign code_pins = {dt, w0s, w0b, w1s, w1b, w2s, w2b, w3s, w3b, w4s, w4b, st, ths, thb, sd0t, se0t, sd1t, se1t};
    assign outputs = {ck_word, rx_data, rx_error, reg_rdata, train_busy, train_done, train_fail, code_pins,
                      8'd0};
endmodule
