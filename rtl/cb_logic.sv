// cb_logic: the logic of cushion-bias, the trim search cb_sar on clk and the taps' serial
// interface cb_cfg on cfg_clk. The two clocks are asynchronous and no flop of one domain samples
// the other: cb_sar's done flop meets the tap register only in cb_cfg's output gates.

`timescale 1ns/1ps

module cb_logic (
    input  logic        clk,
    input  logic        en,
    input  logic        dec,
    input  logic        inok,
    input  logic        cfg_clk,
    input  logic        cfg_data,
    input  logic        cfg_load,
    output logic [4:0]  trim,
    output logic        out_en,
    output logic        cmp_en,
    output logic        cal_en,
    output logic        rst,
    output logic        strobe,
    output logic        done,
    output logic [23:0] tg
);

    cb_sar u_sar (
        .clk, .en, .dec, .inok,
        .trim, .out_en, .cmp_en, .cal_en, .rst, .strobe, .done
    );

    cb_cfg u_cfg (
        .cfg_clk, .cfg_data, .cfg_load, .en, .done,
        .tap_b (tg)
    );

endmodule
