// cb_sar_cosim: cb_sar for ngspice's d_cosim (Icarus, simulation="ivlng").
// One input vector and one output vector, so the port order cannot change:
//   din  = {inok, dec, en, clk}                                     din[0] = clk, din[1] = en,
//                                                                   din[2] = dec, din[3] = inok
//   dout = {done, strobe, rst, cal_en, cmp_en, out_en, trim[4:0]}   dout[4:0] = trim, dout[5] = out_en,
//                                                                   dout[6] = cmp_en, dout[7] = cal_en,
//                                                                   dout[8] = rst, dout[9] = strobe,
//                                                                   dout[10] = done
// d_cosim fills a vector from its MSB: the first node of its input list is din[3] (inok), the
// first node of its output list is dout[10] (done). See cells/cb_logic.spice.
// adc_bridge reports x while its input is between in_low and in_high; a clock passing
// 0 -> x -> 1 would make two rising edges. Each input bit therefore keeps its last 0 or 1
// through an x or z (a Schmitt trigger with its thresholds at in_low and in_high).
// Build: iverilog -g2012 -o build/rtl/cb_sar.vvp rtl/cb_sar_cosim.sv rtl/cb_sar.sv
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
