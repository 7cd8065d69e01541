// cb_sar_cosim: cb_sar for ngspice's d_cosim (Icarus), one input and one output vector,
// din = {inok, dec, en, clk}, dout = {done, strobe, rst, cal_en, cmp_en, out_en, trim[4:0]}.
// Each input bit keeps its last 0 or 1 through an x or z from adc_bridge (a Schmitt trigger at
// its thresholds): a clock passing 0 -> x -> 1 would otherwise make two rising edges.

`timescale 1ns/1ps

module cb_sar_cosim (
    input  wire [3:0]  din,
    output wire [10:0] dout
);

    reg [3:0] din_k;  // din with x and z replaced by the last known level

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_keep
            always @(din[i])
                if (din[i] === 1'b0 || din[i] === 1'b1) din_k[i] = din[i];
        end
    endgenerate

    cb_sar u_sar (
        .clk    (din_k[0]),
        .en     (din_k[1]),
        .dec    (din_k[2]),
        .inok   (din_k[3]),
        .trim   (dout[4:0]),
        .out_en (dout[5]),
        .cmp_en (dout[6]),
        .cal_en (dout[7]),
        .rst    (dout[8]),
        .strobe (dout[9]),
        .done   (dout[10])
    );

endmodule
