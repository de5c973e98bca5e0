`timescale 1ns / 1ps

module rtl_tb;

    localparam logic [20:0] SEL_IDLE = 21'h0F00FF;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        dem_en = 1'b0;
    logic [7:0]  code = 8'd0;
    logic [20:0] sel_a, sel_b;

    rolid_decoder dut (.*);

    string       path;
    int          file, status, rows, checks, failures, reset_unknowns;
    int          row_rst_n, row_dem_en, row_code, row_n, row_sel_a, row_sel_b;
    logic        in_reset, after_release;
    logic [20:0] last_a, last_b;
    string       line;

    function automatic int unknown_bits(input logic [20:0] value);
        int count = 0;
        for (int i = 0; i < 21; i++)
            if ($isunknown(value[i])) count++;
        return count;
    endfunction

    function automatic int differing_bits(input logic [20:0] value, input logic [20:0] expected);
        int count = 0;
        for (int i = 0; i < 21; i++)
            if (value[i] !== expected[i]) count++;
        return count;
    endfunction

    // one check of both outputs; reset checks also count unknown bits
    task automatic check(input logic [20:0] expected_a, input logic [20:0] expected_b,
                         input logic reset_check, input string where);
        int bad;
        bad = differing_bits(sel_a, expected_a) + differing_bits(sel_b, expected_b);
        checks++;
        failures += bad;
        if (reset_check)
            reset_unknowns += unknown_bits(sel_a) + unknown_bits(sel_b);
        if (bad != 0 && failures <= 200)
            $display("mismatch row %0d %s: sel_a %h (golden %h) sel_b %h (golden %h)",
                     rows, where, sel_a, expected_a, sel_b, expected_b);
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        rows = 0;
        checks = 0;
        failures = 0;
        reset_unknowns = 0;
        in_reset = 1'b0;
        after_release = 1'b0;

        // generated line and column names
        void'($fgets(line, file));
        void'($fgets(line, file));
        if (line.substr(0, 4) != "rst_n") $fatal(1, "%s: unexpected header %s", path, line);

        // One row a clock: inputs at 0, rising clk at 1 ns, falling at 3 ns, checks at 1.5 ns
        // (the last row's sel still held) and 3.5 ns. A reset row asserts rst_n at 2 ns unless
        // it is already low; the first row after reset releases it at 0, 1 ns ahead of the
        // rising edge.
        while ($fgets(line, file) > 0) begin
            status = $sscanf(line, "%d,%d,%d,%d,%d,%d", row_rst_n, row_dem_en, row_code, row_n,
                             row_sel_a, row_sel_b);
            if (status != 6) $fatal(1, "%s: unparsed row: %s", path, line);

            dem_en = row_dem_en[0];
            code = row_code[7:0];
            if (row_rst_n != 0 && in_reset) begin
                rst_n = 1'b1;
                in_reset = 1'b0;
                after_release = 1'b1;
            end
            #1 clk = 1'b1;
            #0.5;
            if (rows > 0) check(last_a, last_b, after_release, "before the falling clk");
            #0.5;
            if (row_rst_n == 0 && !in_reset) begin
                rst_n = 1'b0;
                in_reset = 1'b1;
                #0.5 check(SEL_IDLE, SEL_IDLE, 1'b1, "right after reset asserted");
                #0.5;
            end else begin
                #1;
            end
            clk = 1'b0;
            #0.5 check(row_sel_a[20:0], row_sel_b[20:0], in_reset || after_release, "cycle");
            after_release = 1'b0;
            last_a = row_sel_a[20:0];
            last_b = row_sel_b[20:0];
            #0.5;
            rows++;
        end
        $fclose(file);

        $display("rows = %0d", rows);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
