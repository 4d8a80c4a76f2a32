// Logic of the converter. The clk side registers the input code and decodes
// its five MSBs into the 31-bit thermometer, with two cycles of latency, and
// holds code 0 until calibration has finished. The cal_clk side runs the
// start-up trim sequencer with the cal_bypass strap as it was at reset
// release, and cal_done crosses into clk through two flops.

`timescale 1ns / 1ps

module pledac_digital (
    input  logic         clk,
    input  logic         cal_clk,
    input  logic         rst_n,
    input  logic         cal_bypass,
    input  logic [9:0]   code,
    input  logic         cmp_out,
    output logic [30:0]  therm,
    output logic [4:0]   bin,
    output logic [123:0] trim,
    output logic [30:0]  cal_sel,
    output logic         ref_sel,
    output logic         cmp_clk,
    output logic         cal_done
);

    logic clk_rst_n;
    logic cal_rst_n;
    logic bypass_strap;
    logic run;
    logic [9:0] code_q;

    // reset release per clock domain
    pledac_sync clk_reset_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (clk_rst_n)
    );

    pledac_sync cal_reset_sync (
        .clk   (cal_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (cal_rst_n)
    );

    // The strap is held by a latch that is open while rst_n is low, so the
    // sequencer, which reads it two cal_clk edges after release, sees the value
    // at reset release even without a cal_clk edge during reset.
    always_latch
        if (!rst_n)
            bypass_strap <= cal_bypass;

    // trim sequencer
    pledac_sequencer sequencer (
        .cal_clk    (cal_clk),
        .rst_n      (cal_rst_n),
        .cal_bypass (bypass_strap),
        .cmp_out    (cmp_out),
        .trim       (trim),
        .cal_sel    (cal_sel),
        .ref_sel    (ref_sel),
        .cmp_clk    (cmp_clk),
        .cal_done   (cal_done)
    );

    // cal_done into clk
    pledac_sync done_sync (
        .clk   (clk),
        .rst_n (clk_rst_n),
        .d     (cal_done),
        .q     (run)
    );

    // input register and decoder
    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            code_q <= '0;
            therm  <= '0;
            bin    <= '0;
        end else begin
            code_q <= code;
            for (int j = 0; j < 31; j++)
                therm[j] <= run && (code_q[9:5] > 5'(j));
            bin <= run ? code_q[4:0] : 5'd0;
        end
    end

endmodule
