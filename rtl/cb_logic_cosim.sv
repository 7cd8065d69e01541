// cb_logic_cosim: cb_logic for ngspice's d_cosim (Icarus), one input vector and the output
// vector in two ports,
//   din  = {cfg_load, cfg_data, cfg_clk, inok, dec, en, clk}
//   dout = {dout_hi, dout_lo} = {tg[23:0], done, strobe, rst, cal_en, cmp_en, out_en, trim[4:0]}.
// ngspice's Icarus shim carries at most 32 bits a port (a wider one hangs the simulation); it
// lists the ports' bits in their declared order, each port from its MSB, so d_cosim's node list
// is that of the one 35-bit vector. Each input bit keeps its last 0 or 1 through an x or z from
// adc_bridge (a Schmitt trigger at its thresholds): a clock passing 0 -> x -> 1 would otherwise
// make two rising edges.

`timescale 1ns/1ps

module cb_logic_cosim (
    input  wire [6:0]  din,
    output wire [23:0] dout_hi,
    output wire [10:0] dout_lo
);

    reg [6:0] din_k;  // din with x and z replaced by the last known level

    genvar i;
    generate
        for (i = 0; i < 7; i = i + 1) begin : g_keep
            always @(din[i])
                if (din[i] === 1'b0 || din[i] === 1'b1) din_k[i] = din[i];
        end
    endgenerate

    cb_logic u_logic (
        .clk      (din_k[0]),
        .en       (din_k[1]),
        .dec      (din_k[2]),
        .inok     (din_k[3]),
        .cfg_clk  (din_k[4]),
        .cfg_data (din_k[5]),
        .cfg_load (din_k[6]),
        .trim     (dout_lo[4:0]),
        .out_en   (dout_lo[5]),
        .cmp_en   (dout_lo[6]),
        .cal_en   (dout_lo[7]),
        .rst      (dout_lo[8]),
        .strobe   (dout_lo[9]),
        .done     (dout_lo[10]),
        .tg       (dout_hi)
    );

endmodule
