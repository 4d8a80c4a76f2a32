// pledac_digital flattened for ngspice d_cosim

`timescale 1ns / 1ps

// The Icarus shim of d_cosim moves one 32-bit word per port, so the 194
// outputs leave as seven words. The shim joins the ports in order into one
// XSPICE output vector, each word MSB first, and the deck lists the nodes in
// that order.
module pledac_cosim (
    input  wire [14:0] digital_in,
    output wire [31:0] output_word0,
    output wire [31:0] output_word1,
    output wire [31:0] output_word2,
    output wire [31:0] output_word3,
    output wire [31:0] output_word4,
    output wire [31:0] output_word5,
    output wire [1:0]  output_word6
);

    logic [30:0]  therm;
    logic [4:0]   bin;
    logic [123:0] trim;
    logic [30:0]  cal_sel;
    logic         ref_sel;
    logic         cmp_clk;
    logic         cal_done;

    pledac_digital logic_core (
        .clk        (digital_in[14]),
        .cal_clk    (digital_in[13]),
        .rst_n      (digital_in[12]),
        .cal_bypass (digital_in[11]),
        .code       (digital_in[10:1]),
        .cmp_out    (digital_in[0]),
        .therm      (therm),
        .bin        (bin),
        .trim       (trim),
        .cal_sel    (cal_sel),
        .ref_sel    (ref_sel),
        .cmp_clk    (cmp_clk),
        .cal_done   (cal_done)
    );

    // d_cosim in ngspice 45 compares each new output with event storage that
    // it never initialises, so a bit whose first change matches the leftover
    // value is never sent. Every output is driven high for the first
    // nanosecond and low for the next, which leaves that storage defined
    // before the logic's own values follow.
    logic [1:0] flush = 2'b01;

    initial begin
        #1 flush = 2'b10;
        #1 flush = 2'b00;
    end

    assign {output_word0, output_word1, output_word2, output_word3,
            output_word4, output_word5, output_word6}
        = flush[0] ? '1 : flush[1] ? '0
        : {therm, bin, trim, cal_sel, ref_sel, cmp_clk, cal_done};

endmodule
