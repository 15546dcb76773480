// ============================================================================
//  pattern_tb.v   write-and-read pattern on a cm10t array model
// ============================================================================

`timescale 1ps / 1ps

// Compile after views/cm10t.v, which defines the timing macros, with
// -DCM10T_ARRAY16 or -DCM10T_ARRAY16X4. Run with +pattern=FILE and
// +readback=FILE.

module pattern_tb;

`ifdef CM10T_ARRAY16
    localparam string NAME    = "cm10t_array16";
    localparam        COLUMNS = 16;
`elsif CM10T_ARRAY16X4
    localparam string NAME    = "cm10t_array16x4";
    localparam        COLUMNS = 4;
`else
    localparam string NAME    = "none";
    localparam        COLUMNS = 4;
    initial $fatal(1, "pattern_tb: compiled without -DCM10T_ARRAY16 or -DCM10T_ARRAY16X4");
`endif
    localparam ROWS           = 16;
    localparam WRITE_DELAY_PS = `CM10T_WRITE_DELAY_PS;
    localparam READ_SPLIT_PS  = `CM10T_READ_SPLIT_PS;
    localparam STEP_PS        = 100;

    // ------------------------------------------------------------------------
    //  Lines and drivers
    // ------------------------------------------------------------------------

    wire    [COLUMNS-1:0] bit_line, bit_line_bar;
    reg     [COLUMNS-1:0] column_select   = 0;
    reg     [ROWS-1:0]    word_line       = 0;
    reg     [ROWS-1:0]    write_word_line = 0;
    supply1               vdd;
    supply0               vss;

    reg                   precharge = 1;
    reg     [COLUMNS-1:0] driving   = 0;
    reg     [COLUMNS-1:0] data      = 0;

    assign (strong1, highz0) bit_line     = {COLUMNS{precharge}};
    assign (strong1, highz0) bit_line_bar = {COLUMNS{precharge}};

    // A released line keeps its precharge as a weak 1, which the cell's
    // pull-strength read drive overrides.
    assign (weak1, highz0)   bit_line     = {COLUMNS{1'b1}};
    assign (weak1, highz0)   bit_line_bar = {COLUMNS{1'b1}};

    genvar column;
    generate
        for (column = 0; column < COLUMNS; column = column + 1) begin : driver
            assign (strong1, strong0) bit_line[column]     = driving[column] ?  data[column] : 1'bz;
            assign (strong1, strong0) bit_line_bar[column] = driving[column] ? ~data[column] : 1'bz;
        end
    endgenerate

    `include "arrays.vh"

    // ------------------------------------------------------------------------
    //  Operations
    // ------------------------------------------------------------------------

    reg     [COLUMNS-1:0] stored [0:ROWS-1];
    integer               writes         = 0;
    integer               reads          = 0;
    integer               half_selected  = 0;
    integer               readback;

    // A half-selected column is driven to the complement of its cell, the
    // hardest case for the write stack, and to 0 while that cell is unknown.
    task automatic write_row(input integer row, input string bits);
        integer index;
        begin
            for (index = 0; index < COLUMNS; index = index + 1) begin
                column_select[index] = 0;
                if (bits[index] == "-") begin
                    data[index] = (stored[row][index] === 1'b0);
                    half_selected = half_selected + 1;
                end else begin
                    data[index] = (bits[index] == "1");
                    column_select[index] = 1;
                end
            end
            precharge = 0;
            driving   = {COLUMNS{1'b1}};
            #(STEP_PS)                    write_word_line[row] = 1;
            #(WRITE_DELAY_PS + STEP_PS)   write_word_line[row] = 0;
            #(STEP_PS)                    column_select        = 0;
            #(STEP_PS)                    driving              = 0;
                                          precharge            = 1;
            for (index = 0; index < COLUMNS; index = index + 1)
                if (bits[index] != "-")
                    stored[row][index] = data[index];
            writes = writes + 1;
            #(STEP_PS);
        end
    endtask

    task automatic read_row(input integer row);
        reg [COLUMNS-1:0] sensed;
        integer           index;
        begin
            precharge = 0;
            #(STEP_PS)                    word_line[row] = 1;
            #(READ_SPLIT_PS + STEP_PS);
            for (index = 0; index < COLUMNS; index = index + 1)
                sensed[index] = (bit_line[index] === 1'b1 && bit_line_bar[index] === 1'b0) ? 1'b1 :
                                (bit_line[index] === 1'b0 && bit_line_bar[index] === 1'b1) ? 1'b0 : 1'bx;
            write_readback(row, sensed);
                                          word_line[row] = 0;
            #(STEP_PS)                    precharge      = 1;
            reads = reads + 1;
            #(STEP_PS);
        end
    endtask

    // Read-back line: row, then one character a column, column 0 first
    task automatic write_readback(input integer row, input reg [COLUMNS-1:0] sensed);
        integer index;
        begin
            $fwrite(readback, "%0d ", row);
            for (index = 0; index < COLUMNS; index = index + 1)
                $fwrite(readback, "%s", sensed[index] === 1'b1 ? "1" : sensed[index] === 1'b0 ? "0" : "x");
            $fwrite(readback, "\n");
        end
    endtask

    // ------------------------------------------------------------------------
    //  Pattern file
    // ------------------------------------------------------------------------

    string  pattern_path, readback_path, line;
    string  token0, token1, token2, token3, token4, token5, token6;
    integer pattern, line_number, fields, row, index;
    reg     header = 0;

    function automatic integer whole(input string text);
        integer place;
        begin
            whole = (text.len() > 0) ? 0 : -1;
            for (place = 0; place < text.len() && whole >= 0; place = place + 1)
                if (text[place] < "0" || text[place] > "9")
                    whole = -1;
                else
                    whole = whole * 10 + (text[place] - "0");
        end
    endfunction

    function automatic bit bits_valid(input string text);
        integer place;
        begin
            bits_valid = (text.len() == COLUMNS);
            for (place = 0; place < text.len(); place = place + 1)
                if (text[place] != "0" && text[place] != "1" && text[place] != "-")
                    bits_valid = 0;
        end
    endfunction

    task automatic garbled(input string reason);
        $fatal(1, "pattern_tb: %s:%0d: %s", pattern_path, line_number, reason);
    endtask

    initial begin
        for (index = 0; index < ROWS; index = index + 1)
            stored[index] = {COLUMNS{1'bx}};
        if (!$value$plusargs("pattern=%s", pattern_path))
            $fatal(1, "pattern_tb: no +pattern=FILE");
        if (!$value$plusargs("readback=%s", readback_path))
            $fatal(1, "pattern_tb: no +readback=FILE");
        pattern = $fopen(pattern_path, "r");
        if (pattern == 0)
            $fatal(1, "pattern_tb: %s: cannot open", pattern_path);
        readback = $fopen(readback_path, "w");
        if (readback == 0)
            $fatal(1, "pattern_tb: %s: cannot open", readback_path);

        #(STEP_PS);
        line_number = 0;
        while ($fgets(line, pattern)) begin
            line_number = line_number + 1;
            token0 = "";
            fields = $sscanf(line, "%s %s %s %s %s %s %s",
                             token0, token1, token2, token3, token4, token5, token6);
            if (fields <= 0 || token0[0] == "#")
                continue;

            if (!header) begin
                if (fields != 6 || token0 != "array" || token2 != "rows" || token4 != "columns")
                    garbled("expected 'array NAME rows R columns C'");
                if (token1 != NAME || whole(token3) != ROWS || whole(token5) != COLUMNS)
                    garbled($sformatf("array is not %s with %0d rows and %0d columns", NAME, ROWS, COLUMNS));
                header = 1;
                continue;
            end

            if (!(token0 == "write" && fields == 3) && !(token0 == "read" && fields == 2))
                garbled("expected 'write ROW BITS' or 'read ROW'");
            row = whole(token1);
            if (row < 0 || row >= ROWS)
                garbled($sformatf("'%s' is not a row from 0 to %0d", token1, ROWS - 1));
            if (token0 == "read")
                read_row(row);
            else if (bits_valid(token2))
                write_row(row, token2);
            else
                garbled($sformatf("'%s' is not %0d characters of 0, 1 and -", token2, COLUMNS));
        end
        if (!header)
            $fatal(1, "pattern_tb: %s: no 'array' line", pattern_path);

        $fclose(pattern);
        $fclose(readback);
        $display("pattern_tb: %s, %0d writes, %0d reads, %0d half-selected cell-writes, %0t ps",
                 NAME, writes, reads, half_selected, $time);
        $finish;
    end

endmodule
