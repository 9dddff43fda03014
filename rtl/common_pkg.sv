// Helpers shared by the word-clock modules
package common_pkg;

    // width of one signed code on the packed code bus, and the codes on it
    localparam int CODE_BITS = 7;
    localparam int CODE_COUNT = 12;
    localparam int CODE_BUS = CODE_BITS * CODE_COUNT;

    // population counts; the 32-bit one is an adder tree whose fields are masked so that no carry
    // crosses into the next field
    function automatic logic [5:0] ones32(input logic [31:0] bits);
        logic [31:0] count;
        count = (bits & 32'h5555_5555) + ((bits >> 1) & 32'h5555_5555);
        count = (count & 32'h3333_3333) + ((count >> 2) & 32'h3333_3333);
        count = (count & 32'h0f0f_0f0f) + ((count >> 4) & 32'h0f0f_0f0f);
        count = (count & 32'h00ff_00ff) + ((count >> 8) & 32'h00ff_00ff);
        return 6'((count & 32'h0000_ffff) + (count >> 16));
    endfunction

    function automatic logic [4:0] ones16(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++)
            count = count + 5'(bits[i]);
        return count;
    endfunction

    function automatic logic [3:0] ones8(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + 4'(bits[i]);
        return count;
    endfunction

    // one signed 7-bit code of the packed code bus
    function automatic logic signed [CODE_BITS-1:0] code_of(input logic [CODE_BUS-1:0] all, input int index);
        return all[CODE_BITS * index +: CODE_BITS];
    endfunction

endpackage
