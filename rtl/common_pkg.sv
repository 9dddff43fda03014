// Helpers shared by the word-clock modules
package common_pkg;

    // bit-parallel population count
    function automatic logic [5:0] ones32(input logic [31:0] bits);
        logic [31:0] count;
        count = bits - ((bits >> 1) & 32'h5555_5555);
        count = (count & 32'h3333_3333) + ((count >> 2) & 32'h3333_3333);
        count = (count + (count >> 4)) & 32'h0f0f_0f0f;
        count = count + (count >> 8) + (count >> 16) + (count >> 24);
        return count[5:0];
    endfunction

    // one signed 7-bit code of the packed code bus
    function automatic logic signed [6:0] code_of(input logic [83:0] all, input int index);
        return all[7 * index +: 7];
    endfunction

endpackage
