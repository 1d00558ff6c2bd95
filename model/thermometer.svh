// Cells on in a bank, or -1 where the lines are no thermometer code
function automatic int cells(input logic [6:0] lines);
    for (int count = 0; count <= 7; count++)
        if (lines === 7'((8'd1 << count) - 8'd1))
            return count;
    return -1;
endfunction
