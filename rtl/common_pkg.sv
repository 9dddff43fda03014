// Helpers shared by the word-clock modules
package common_pkg;

    // Population counts. The 32- and 16-bit ones are adder trees whose fields are masked so that no carry
    // crosses into the next field, which synthesis maps to about two thirds of the cells of a chain of
    // increments. The 8-bit one is smaller as a chain where the LMS engine uses it.
    function automatic logic [5:0] ones32(input logic [31:0] bits);
        logic [31:0] count;
        count = (bits & 32'h5555_5555) + ((bits >> 1) & 32'h5555_5555);
        count = (count & 32'h3333_3333) + ((count >> 2) & 32'h3333_3333);
        count = (count & 32'h0f0f_0f0f) + ((count >> 4) & 32'h0f0f_0f0f);
        count = (count & 32'h00ff_00ff) + ((count >> 8) & 32'h00ff_00ff);
        return 6'((count & 32'h0000_ffff) + (count >> 16));
    endfunction

    function automatic logic [4:0] ones16(input logic [15:0] bits);
        logic [15:0] count;
        count = (bits & 16'h5555) + ((bits >> 1) & 16'h5555);
        count = (count & 16'h3333) + ((count >> 2) & 16'h3333);
        count = (count & 16'h0f0f) + ((count >> 4) & 16'h0f0f);
        return 5'((count & 16'h00ff) + (count >> 8));
    endfunction

    function automatic logic [3:0] ones8(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + 4'(bits[i]);
        return count;
    endfunction

    // Packed code bus: code i of the slice sits at bits CODE_BITS * i and up, two's complement. The
    // widest code, a slicer trim, sets the field width, and narrower codes are sign-extended.
    localparam int CODES = 12;
    localparam int CODE_BITS = 8;
    localparam int CODE_BUS = CODES * CODE_BITS;

    // code numbers
    localparam int DELAY_TRIM = 0, FIRST_WEIGHT = 1, SUMMER = 6, THRESHOLD = 7, FIRST_SLICER = 8;

    function automatic logic signed [CODE_BITS-1:0] code_of(input logic [CODE_BUS-1:0] all, input int index);
        return all[CODE_BITS * index +: CODE_BITS];
    endfunction

endpackage
