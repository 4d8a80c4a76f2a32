// Runs pledac_digital on the input events of a conversion bench and records its outputs

`timescale 1ps / 1ps
`default_nettype none

module logic_record;

    logic         clk = 1'b0;
    logic         cal_clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         cal_bypass = 1'b1;
    logic [9:0]   code = '0;
    logic         cmp_out = 1'b0;
    logic [30:0]  therm;
    logic [4:0]   bin;
    logic [123:0] trim;
    logic [30:0]  cal_sel;
    logic         ref_sel;
    logic         cmp_clk;
    logic         cal_done;

    pledac_digital dut (.*);

    integer events;
    integer record;
    integer fields;
    longint when_ps;
    integer clk_level, cal_clk_level, rst_level, bypass_level, code_value;
    string  events_path;
    string  record_path;

    // outputs, one line per change, as time in ps and the bits MSB first
    always @(therm, bin, trim, cal_sel, ref_sel, cmp_clk, cal_done)
        if (record != 0)
            $fstrobe(record, "%0d %b %b %b %b %b %b %b", $time, therm, bin, trim, cal_sel,
                     ref_sel, cmp_clk, cal_done);

    // inputs, one line per change: time in ps, clk, cal_clk, rst_n, cal_bypass, code
    initial begin
        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("record=%s", record_path)) begin
            $display("logic_record: give +events=FILE and +record=FILE");
            $finish;
        end
        events = $fopen(events_path, "r");
        record = $fopen(record_path, "w");
        if (events == 0 || record == 0) begin
            $display("logic_record: cannot open %s or %s", events_path, record_path);
            $finish;
        end
        $fstrobe(record, "%0d %b %b %b %b %b %b %b", $time, therm, bin, trim, cal_sel, ref_sel,
                 cmp_clk, cal_done);

        while (!$feof(events)) begin
            fields = $fscanf(events, "%d %d %d %d %d %d\n", when_ps, clk_level, cal_clk_level, rst_level,
                             bypass_level, code_value);
            if (fields != 6) begin
                $display("logic_record: unreadable event line");
                $finish;
            end
            if (when_ps < $time) begin
                $display("logic_record: event at %0d ps is out of order", when_ps);
                $finish;
            end
            #(when_ps - $time);
            clk = clk_level[0];
            cal_clk = cal_clk_level[0];
            rst_n = rst_level[0];
            cal_bypass = bypass_level[0];
            code = code_value[9:0];
        end

        #10000;
        $fclose(record);
        $display("logic_record: done");
        $finish;
    end

endmodule

`default_nettype wire
