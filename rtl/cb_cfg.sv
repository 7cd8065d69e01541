// cb_cfg: the taps' codes, loaded serially. A 24-bit shift register on the rising edge of
// cfg_clk takes cfg_data into bit 0, so the first of 24 bits (MSB first) ends in bit 23, tap 7
// bit 2, and bit 3k+b is tap k's bit b. On a rising edge with cfg_load high the tap register
// takes the shift register and the shift register holds: cfg_load held high over several edges
// loads the same code again, and cfg_data is ignored while it is high.
//
// en low clears both registers at once, asynchronously, with no synchroniser on its release:
// while cleared, every flop's next value is its cleared value but bit 0's, which is cfg_data, so
// a cfg_clk edge that meets en's rise shifts one bit in or does not, and loads only zeros. A
// cfg_clk edge 10 ns or more after en's rise counts (the flow bounds en's paths to 10 ns).
//
// Each output is one two-input AND of a tap flop and cb_sar's done flop (buffers aside), and no
// flop of one clock samples the other's, so an output moves only when one of its two flops
// does: done rises once after en's rise and falls only on en's fall, which clears the tap
// register too (both fall, the output falls once); a tap flop moves only at a load edge. The one
// short pulse left is a load edge that clears a bit within a gate delay of DONE's rise (a load
// further from it shows the old code until its edge, as it should): keep load edges off the clk
// edge at which DONE rises.

`timescale 1ns/1ps

module cb_cfg (
    input  logic        cfg_clk,
    input  logic        cfg_data,
    input  logic        cfg_load,
    input  logic        en,
    input  logic        done,
    output logic [23:0] tap_b
);

    logic [23:0] sr;    // shift register
    logic [23:0] tap;   // tap register

    always_ff @(posedge cfg_clk or negedge en) begin
        if (!en)            sr <= 24'd0;
        else if (!cfg_load) sr <= {sr[22:0], cfg_data};
    end

    always_ff @(posedge cfg_clk or negedge en) begin
        if (!en)           tap <= 24'd0;
        else if (cfg_load) tap <= sr;
    end

    assign tap_b = tap & {24{done}};

endmodule
