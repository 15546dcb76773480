// ============================================================================
//  cell_tb.v   line cases of the cm10t model on 2 x 2 cells
// ============================================================================

`timescale 1ps / 1ps

// Compile after views/cm10t.v, which defines the timing macros. Each case
// prints "check NAME ok" or "check NAME FAILED", and any failure ends the run
// with a non-zero exit.

module cell_tb;

    localparam WRITE_DELAY_PS = `CM10T_WRITE_DELAY_PS;
    localparam READ_SPLIT_PS  = `CM10T_READ_SPLIT_PS;
    localparam STEP_PS        = 100;

    // ------------------------------------------------------------------------
    //  Lines and drivers
    // ------------------------------------------------------------------------

    wire [1:0] bit_line, bit_line_bar;
    reg  [1:0] column_select   = 0;
    reg  [1:0] word_line       = 0;
    reg  [1:0] write_word_line = 0;
    reg        supply          = 1;
    wire       vdd             = supply;
    supply0    vss;

    reg        precharge      = 1;
    reg  [1:0] driving        = 0;
    reg  [1:0] data_line      = 0;
    reg  [1:0] data_line_bar  = 0;

    assign (strong1, highz0) bit_line     = {2{precharge}};
    assign (strong1, highz0) bit_line_bar = {2{precharge}};
    assign (weak1, highz0)   bit_line     = 2'b11;
    assign (weak1, highz0)   bit_line_bar = 2'b11;

    genvar column;
    generate
        for (column = 0; column < 2; column = column + 1) begin : driver
            assign (strong1, strong0) bit_line[column]     = driving[column] ? data_line[column]     : 1'bz;
            assign (strong1, strong0) bit_line_bar[column] = driving[column] ? data_line_bar[column] : 1'bz;
        end
    endgenerate

    cm10t cell00 (bit_line[0], bit_line_bar[0], word_line[0], write_word_line[0], column_select[0], vdd, vss);
    cm10t cell01 (bit_line[1], bit_line_bar[1], word_line[0], write_word_line[0], column_select[1], vdd, vss);
    cm10t cell10 (bit_line[0], bit_line_bar[0], word_line[1], write_word_line[1], column_select[0], vdd, vss);
    cm10t cell11 (bit_line[1], bit_line_bar[1], word_line[1], write_word_line[1], column_select[1], vdd, vss);

    // ------------------------------------------------------------------------
    //  Steps
    // ------------------------------------------------------------------------

    integer failures = 0;
    integer checks   = 0;

    task automatic check(input string name, input bit passed);
        begin
            checks = checks + 1;
            if (passed)
                $display("check %s ok", name);
            else begin
                $display("check %s FAILED at %0t ps: cell00 %b, cell01 %b, cell10 %b, BL %b, BLB %b",
                         name, $time, cell00.data, cell01.data, cell10.data, bit_line, bit_line_bar);
                failures = failures + 1;
            end
        end
    endtask

    // Drive both columns, the given lines with any levels
    task automatic drive(input [1:0] line, input [1:0] line_bar);
        begin
            precharge     = 0;
            data_line     = line;
            data_line_bar = line_bar;
            driving       = 2'b11;
        end
    endtask

    task automatic precharge_lines;
        begin
            driving   = 0;
            precharge = 1;
            #(STEP_PS);
        end
    endtask

    // Select, pulse WWL for the given time, deselect in the usual order
    task automatic pulse(input integer row, input [1:0] select, input integer width);
        begin
            #(STEP_PS)   column_select        = select;
            #(STEP_PS)   write_word_line[row] = 1;
            #(width)     write_word_line[row] = 0;
            #(STEP_PS)   column_select        = 0;
            #(STEP_PS);
        end
    endtask

    // Write of one cell, the other column driven to the complement of its
    // cell, or to 0 while that cell is unknown
    task automatic write_cell(input integer row, input integer column, input value);
        reg [1:0] line;
        begin
            line         = row ? {cell11.data === 1'b0, cell10.data === 1'b0}
                               : {cell01.data === 1'b0, cell00.data === 1'b0};
            line[column] = value;
            drive(line, ~line);
            pulse(row, 2'b01 << column, WRITE_DELAY_PS + STEP_PS);
            precharge_lines;
        end
    endtask

    // ------------------------------------------------------------------------
    //  Cases
    // ------------------------------------------------------------------------

    integer value;

    initial begin
        #(STEP_PS);

        // Writes of both values
        write_cell(0, 0, 1);
        check("write of 1", cell00.data === 1'b1);
        write_cell(0, 0, 0);
        check("write of 0", cell00.data === 1'b0);

        // Row half-select, the column driven to the complement
        for (value = 0; value < 2; value = value + 1) begin
            write_cell(0, 1, value);
            write_cell(0, 0, !value);
            write_cell(0, 0, value);
            check($sformatf("row half-select keeps %0d", value), cell01.data === value[0]);
        end

        // Column half-select, the column driven to the complement
        for (value = 0; value < 2; value = value + 1) begin
            write_cell(1, 0, value);
            write_cell(0, 0, !value);
            check($sformatf("column half-select keeps %0d", value), cell10.data === value[0]);
        end

        // Equal bit lines
        write_cell(0, 0, 1);
        drive(2'b11, 2'b11);
        pulse(0, 2'b01, WRITE_DELAY_PS + STEP_PS);
        precharge_lines;
        check("equal bit lines high give X", cell00.data === 1'bx);
        write_cell(0, 0, 0);
        drive(2'b00, 2'b00);
        pulse(0, 2'b01, WRITE_DELAY_PS + STEP_PS);
        precharge_lines;
        check("equal bit lines low give X", cell00.data === 1'bx);

        // Reads of both values, pull strength against the weak precharge charge
        for (value = 0; value < 2; value = value + 1) begin
            write_cell(0, 0, value);
            precharge = 0;
            #(STEP_PS) word_line[0] = 1;
            #(READ_SPLIT_PS + STEP_PS);
            check($sformatf("read of %0d", value),
                  bit_line[0] === value[0] && bit_line_bar[0] === !value[0]
                  && $sformatf("%v", bit_line[0]) == $sformatf("Pu%0d", value));
            check($sformatf("read of %0d keeps it", value), cell00.data === value[0]);
            word_line[0] = 0;
            precharge_lines;
        end

        // Read split time, the cell holding 0
        write_cell(0, 0, 0);
        precharge = 0;
        #(STEP_PS) word_line[0] = 1;
        #(READ_SPLIT_PS - 1);
        check("no split before the read split time", bit_line[0] === 1'b1 && bit_line_bar[0] === 1'b1);
        #2;
        check("split after the read split time", bit_line[0] === 1'b0 && bit_line_bar[0] === 1'b1);

        // Strong precharge during a read
        precharge = 1;
        #(STEP_PS);
        check("precharge overrides the read drive", bit_line[0] === 1'b1 && bit_line_bar[0] === 1'b1);
        word_line[0] = 0;
        precharge_lines;

        // Write delay, from WWL rising to the node settled
        drive(2'b01, 2'b10);
        #(STEP_PS) column_select   = 2'b01;
        #(STEP_PS) write_word_line = 2'b01;
        #(WRITE_DELAY_PS - 1);
        check("node unchanged before the write delay", cell00.data === 1'b0);
        #2;
        check("node settled after the write delay", cell00.data === 1'b1);
        #(STEP_PS) write_word_line = 0;
        #(STEP_PS) column_select   = 0;
        precharge_lines;

        // Writes shorter than the write delay
        drive(2'b00, 2'b11);
        pulse(0, 2'b01, WRITE_DELAY_PS / 2);
        precharge_lines;
        check("short write of the other value gives X", cell00.data === 1'bx);
        write_cell(0, 0, 1);
        drive(2'b01, 2'b10);
        pulse(0, 2'b01, WRITE_DELAY_PS / 2);
        precharge_lines;
        check("short write of the stored value keeps it", cell00.data === 1'b1);

        // Bit lines changed during the write
        drive(2'b01, 2'b10);
        #(STEP_PS) column_select   = 2'b01;
        #(STEP_PS) write_word_line = 2'b01;
        #(WRITE_DELAY_PS + STEP_PS) drive(2'b00, 2'b01);
        #(WRITE_DELAY_PS + STEP_PS) write_word_line = 0;
        #(STEP_PS) column_select = 0;
        precharge_lines;
        check("value held at the falling edge is written", cell00.data === 1'b0);
        drive(2'b00, 2'b01);
        #(STEP_PS) column_select   = 2'b01;
        #(STEP_PS) write_word_line = 2'b01;
        #(WRITE_DELAY_PS + STEP_PS) drive(2'b01, 2'b00);
        #(WRITE_DELAY_PS / 2) write_word_line = 0;
        #(STEP_PS) column_select = 0;
        precharge_lines;
        check("late bit-line change gives X", cell00.data === 1'bx);

        // Unknown select lines, every cell holding 0 and every column driven to 1
        write_cell(0, 0, 0);
        write_cell(0, 1, 0);
        write_cell(1, 0, 0);
        write_cell(1, 1, 0);
        drive(2'b11, 2'b00);
        #(STEP_PS) write_word_line = 2'bx0;
        #(STEP_PS) write_word_line = 0;
        check("unknown WWL with WCS low keeps data", cell10.data === 1'b0 && cell11.data === 1'b0);
        #(STEP_PS) column_select   = 2'b01;
        #(STEP_PS) write_word_line = 2'bx0;
        #(STEP_PS) write_word_line = 0;
        #(STEP_PS) column_select   = 0;
        check("unknown WWL with WCS high gives X",
              cell10.data === 1'bx && cell11.data === 1'b0 && cell00.data === 1'b0);
        #(STEP_PS) write_word_line = 2'b01;
        #(STEP_PS) column_select   = 2'b0x;
        #(STEP_PS) column_select   = 0;
        #(STEP_PS) write_word_line = 0;
        check("unknown WCS with WWL high gives X", cell00.data === 1'bx && cell01.data === 1'b0);
        precharge_lines;

        // Supply
        write_cell(0, 0, 1);
        #(STEP_PS) supply = 0;
        #(STEP_PS);
        check("supply loss gives X", cell00.data === 1'bx && cell11.data === 1'bx);
        #(STEP_PS) supply = 1;
        #(STEP_PS);
        check("X after the supply returns", cell00.data === 1'bx);
        precharge = 0;
        #(STEP_PS) word_line[0] = 1;
        #(READ_SPLIT_PS + STEP_PS);
        check("read of an unknown cell gives X", bit_line[0] === 1'bx && bit_line_bar[0] === 1'bx);
        word_line[0] = 0;
        precharge_lines;
        write_cell(0, 0, 0);
        check("write after the supply returns", cell00.data === 1'b0);

        $display("cell_tb: %0d checks, %0d failed", checks, failures);
        if (failures)
            $fatal(1, "cell_tb: %0d checks failed", failures);
        $finish;
    end

endmodule
