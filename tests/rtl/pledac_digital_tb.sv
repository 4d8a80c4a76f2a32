// Self-checking testbench for pledac_digital, behavioural comparator

`timescale 1ns / 1ps

module pledac_digital_tb;

    localparam real TRIM_STEP = 0.25;
    localparam real REFERENCE = 32.125;
    localparam int  WAIT_CYCLES = 80;
    localparam logic [9:0] FIRST_CODE = 10'h2a5;

    logic         clk = 1'b0;
    logic         cal_clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         cal_bypass = 1'b0;
    logic         strap = 1'b0;
    logic [9:0]   code = FIRST_CODE;
    logic         cmp_out = 1'b0;
    logic [30:0]  therm;
    logic [4:0]   bin;
    logic [123:0] trim;
    logic [30:0]  cal_sel;
    logic         ref_sel;
    logic         cmp_clk;
    logic         cal_done;

    pledac_digital dut (.*);

    // 200 MHz and 12.5 MHz, unrelated phase
    always #2.5 clk = ~clk;

    initial begin
        #13;
        forever #40 cal_clk = ~cal_clk;
    end

    // cell currents in LSB at trim code 8
    real cell_current [31];
    int  strobes [31];
    int  errors = 0;
    int  reset_unknowns = 0;

    initial begin
        for (int k = 0; k < 31; k++)
            cell_current[k] = 30.32 + 0.112 * k;
        cell_current[3]  = 31.80;
        cell_current[17] = 32.01;
    end

    function automatic real current_at(int k, logic [3:0] nibble);
        return cell_current[k] + (real'(nibble) - 8.0) * TRIM_STEP;
    endfunction

    // rounding search: largest code whose current stays at or below REF
    function automatic int expected_code(int k);
        int found = 0;
        for (int c = 0; c < 16; c++)
            if (current_at(k, 4'(c)) <= REFERENCE)
                found = c;
        return found;
    endfunction

    function automatic logic [30:0] thermometer(logic [4:0] msbs);
        logic [30:0] bits;
        for (int j = 0; j < 31; j++)
            bits[j] = j < msbs;
        return bits;
    endfunction

    task automatic fail(string message);
        errors++;
        if (errors <= 20)
            $display("FAIL %t: %s", $realtime, message);
    endtask

    // Successive approximation from the MSB: bits above the trial bit as
    // decided, the trial bit set, the bits below clear.
    logic [3:0] decided [31];

    function automatic logic [3:0] trial_nibble(int k, int step);
        logic [3:0] nibble;
        nibble = decided[k];
        for (int b = 0; b <= 3 - step; b++)
            nibble[b] = 1'b0;
        nibble[3 - step] = 1'b1;
        return nibble;
    endfunction

    // comparator, decides on the rising strobe and holds
    always @(posedge cmp_clk) begin
        real cal_current;
        cal_current = 0.0;
        for (int k = 0; k < 31; k++)
            if (cal_sel[k]) begin
                cal_current += current_at(k, trim[4*k +: 4]);
                if (strobes[k] < 4) begin
                    if (trim[4*k +: 4] != trial_nibble(k, strobes[k]))
                        fail($sformatf("cell %0d strobe %0d tried trim %b, expected %b", k, strobes[k],
                                       trim[4*k +: 4], trial_nibble(k, strobes[k])));
                    decided[k][3 - strobes[k]] = current_at(k, trial_nibble(k, strobes[k])) <= REFERENCE;
                end
                strobes[k]++;
            end
        if (!ref_sel)
            fail("strobe without ref_sel");
        if ($countones(cal_sel) != 1)
            fail($sformatf("strobe with cal_sel %b", cal_sel));
        cmp_out <= #1 cal_current > REFERENCE;
    end

    // unknown outputs once reset has been applied
    logic reset_seen = 1'b0;

    always @(negedge rst_n) reset_seen <= 1'b1;

    always @(clk or cal_clk) begin
        #0.1;
        // Icarus 13 reports $isunknown true on this all-known concatenation,
        // so we test the XOR reduction, which is X when any bit is.
        if (reset_seen && (^{therm, bin, trim, cal_sel, ref_sel, cmp_clk, cal_done}) === 1'bx) begin
            reset_unknowns++;
            fail($sformatf("unknown output after reset: trim %h therm %b bin %b cal_sel %b ref_sel %b cmp_clk %b cal_done %b",
                           trim, therm, bin, cal_sel, ref_sel, cmp_clk, cal_done));
        end
    end

    // cal_clk edges since reset release, and the bias wait
    int   cal_edge = 0;
    int   first_select_edge = 0;
    int   first_strobe_edge = 0;
    real  release_time = 0.0;

    always @(posedge cal_clk) begin
        if (rst_n && reset_seen) begin
            cal_edge++;
            #0.1;
            if (cal_edge < WAIT_CYCLES && (cal_sel != 0 || ref_sel || cmp_clk))
                fail($sformatf("cal_sel %b ref_sel %b cmp_clk %b at cycle %0d, inside the bias wait",
                               cal_sel, ref_sel, cmp_clk, cal_edge));
            if (cal_sel != 0 && first_select_edge == 0)
                first_select_edge = cal_edge;
            if (cmp_clk && first_strobe_edge == 0)
                first_strobe_edge = cal_edge;
        end
    end

    // selects and trims during the search
    logic [123:0] trim_before;
    logic [30:0]  cal_sel_before;

    always @(posedge cal_clk) begin
        trim_before <= trim;
        cal_sel_before <= cal_sel;
        #0.1;
        if ($countones(cal_sel) > 1)
            fail($sformatf("cal_sel not one-hot: %b", cal_sel));
        if ((cal_sel != 0) && !ref_sel)
            fail("cal_sel without ref_sel");
        for (int k = 0; k < 31; k++)
            if (!cal_sel_before[k] && trim[4*k +: 4] != trim_before[4*k +: 4] && rst_n)
                fail($sformatf("cell %0d trim moved while not selected", k));
    end

    always @(posedge clk) begin
        #0.1;
        if (!dut.run && (therm != 0 || bin != 0))
            fail("code passed before cal_done");
    end

    // cal_done reaches run on the second clk edge after it, and stays
    int clk_edges_after_done = -1;

    always @(posedge clk) begin
        logic run_before;
        run_before = dut.run;
        #0.1;
        if (cal_done && clk_edges_after_done >= 0 && !run_before)
            clk_edges_after_done++;
        if (dut.run && !cal_done)
            fail("run high without cal_done");
    end

    always @(posedge cal_done) clk_edges_after_done = 0;

    always @(negedge dut.run)
        if (reset_seen && rst_n)
            fail("run fell after calibration");

    // stimulus and measurements
    real cal_time_us;
    int  clk_cycles;
    logic [9:0] history [3];

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("bypass=%d", strap))
            strap = 1'b0;
        cal_bypass = strap;
        for (int k = 0; k < 31; k++) begin
            strobes[k] = 0;
            decided[k] = 4'd0;
        end

        // reset
        #3;
        rst_n = 1'b0;
        #200;
        rst_n = 1'b1;
        release_time = $realtime;

        // The strap is taken at reset release, so turning it over 1 ns later
        // must change nothing below.
        #1;
        cal_bypass = !strap;

        // calibration time, from reset release to cal_done
        fork
            @(posedge cal_done);
            #40000 fail("cal_done never rose");
        join_any
        disable fork;
        cal_time_us = ($realtime - release_time) / 1000.0;

        // first code after cal_done
        clk_cycles = 0;
        while (therm == 0 && bin == 0 && clk_cycles < 20) begin
            @(posedge clk);
            #0.1;
            clk_cycles++;
        end
        $display("first_code_cycles %0d", clk_cycles);
        if (clk_edges_after_done != 2)
            fail($sformatf("run rose %0d clk edges after cal_done, expected 2", clk_edges_after_done));
        if (clk_cycles > 4)
            fail($sformatf("first code reached therm %0d clk cycles after cal_done", clk_cycles));
        if (therm != {31{1'b1}} >> (31 - FIRST_CODE[9:5]) || bin != FIRST_CODE[4:0])
            fail($sformatf("first code decoded as therm %b bin %b", therm, bin));

        // random codes, two cycles of latency
        for (int n = 0; n < 400; n++) begin
            @(negedge clk);
            code = 10'($urandom);
            history[2] = history[1];
            history[1] = history[0];
            history[0] = code;
            @(posedge clk);
            #0.1;
            if (n >= 2) begin
                if (therm != {31{1'b1}} >> (31 - history[1][9:5]) || bin != history[1][4:0])
                    fail($sformatf("code %h decoded as therm %b bin %b", history[1], therm, bin));
            end
        end

        // every code in turn
        for (int n = 0; n < 1026; n++) begin
            @(negedge clk);
            if (n < 1024)
                code = 10'(n);
            history[1] = history[0];
            history[0] = code;
            @(posedge clk);
            #0.1;
            if (n >= 1) begin
                if (therm != thermometer(history[1][9:5]) || bin != history[1][4:0])
                    fail($sformatf("sweep: code %h decoded as therm %b bin %b", history[1], therm, bin));
                if ((therm & (therm + 31'd1)) != 0)
                    fail($sformatf("sweep: therm %b does not fill from bit 0", therm));
                if ($countones(therm) != history[1][9:5])
                    fail($sformatf("sweep: code %h gave %0d unary cells", history[1], $countones(therm)));
            end
        end

        // latency: a step from code 0 to full scale shows on the second clk edge
        @(negedge clk);
        code = 10'd0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        code = 10'h3ff;
        @(posedge clk);
        #0.1;
        if (therm != 0 || bin != 0)
            fail($sformatf("latency: step reached the outputs one clk edge after it (therm %b)", therm));
        @(posedge clk);
        #0.1;
        if (therm != {31{1'b1}} || bin != 5'h1f)
            fail($sformatf("latency: step missing two clk edges after it (therm %b bin %b)", therm, bin));

        // trims found
        for (int k = 0; k < 31; k++) begin
            int found;
            int expected;
            found = trim[4*k +: 4];
            expected = strap ? 8 : expected_code(k);
            $display("cell %0d current %.3f strobes %0d trim %0d expected %0d",
                     k, cell_current[k], strobes[k], found, expected);
            if (found != expected)
                fail($sformatf("cell %0d trim %0d, expected %0d", k, found, expected));
            if (strobes[k] != (strap ? 0 : 4))
                fail($sformatf("cell %0d had %0d strobes", k, strobes[k]));

            // rounding: every trimmed cell within half a step of 32 LSB
            if (!strap && (current_at(k, 4'(found)) - 32.0 > TRIM_STEP / 2.0 + 1e-9
                           || 32.0 - current_at(k, 4'(found)) > TRIM_STEP / 2.0 + 1e-9))
                fail($sformatf("cell %0d trimmed to %.3f LSB, more than half a step from 32",
                               k, current_at(k, 4'(found))));
        end

        // The rounding cases are checked against fixed codes as well, so an
        // error in expected_code cannot hide one in the search.
        if (!strap && (trim[4*3 +: 4] != 4'd9 || trim[4*17 +: 4] != 4'd8))
            fail($sformatf("rounding: 31.80 LSB cell at %0d (want 9), 32.01 LSB cell at %0d (want 8)",
                           trim[4*3 +: 4], trim[4*17 +: 4]));
        if (!strap && first_select_edge != WAIT_CYCLES)
            fail($sformatf("cell 0 selected at cycle %0d, expected %0d", first_select_edge, WAIT_CYCLES));
        if (!strap && first_strobe_edge != WAIT_CYCLES + 1)
            fail($sformatf("first strobe at cycle %0d, expected %0d", first_strobe_edge, WAIT_CYCLES + 1));
        if (strap && (first_select_edge != 0 || first_strobe_edge != 0))
            fail("cal_sel or cmp_clk raised with cal_bypass high");
        if (cal_sel != 0 || ref_sel || cmp_clk)
            fail("selects still set after calibration");

        $display("cal_bypass %0d", strap);
        $display("cal_time_us = %.3f", cal_time_us);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", errors);
        $display("errors %0d", errors);
        $finish;
    end

endmodule
