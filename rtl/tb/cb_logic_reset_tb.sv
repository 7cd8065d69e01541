// cb_logic_reset_tb: four copies of cb_logic (cb_sar and cb_cfg) start with every flop unknown.
// Copy 0 has EN low from time zero; copies 1-3 start with EN high (copy 3: EN high or unknown) and
// dec, inok, cfg_clk, cfg_data and cfg_load at random levels, 0, 1 or x, until EN first falls.
// From then on each copy runs rounds of EN low (the same five at random levels, x among them,
// until EN rises) and EN high (dec from cb_analog_model, inok at random 0 or 1; in the first and
// last rounds cfg_clk idle, so that DONE finds the cleared codes, in the others cfg_clk at 10 MHz
// from 10 ns after EN's rise, cfg_data and cfg_load at random 0 or 1 at its falling edges). Once
// a copy's EN has been low, its outputs, tg included, are sampled every 50 ns and at every
// change, and each x or z is a failure. Fixed seeds.
// Prints one line per failure, then checks = N and failures = N.

`timescale 1ns/1ps

module cb_logic_reset_tb;

    localparam real T_CLK  = 1000.0;  // ns; clk rises at 500 + n * 1000 ns
    localparam int  N      = 4;
    localparam int  ROUNDS = 6;

    logic clk = 1'b0;
    always #(T_CLK / 2) clk = ~clk;

    int failures = 0;
    int checks   = 0;
    int finished = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.0f ns", what, $realtime);
    endtask

    generate
        for (genvar i = 0; i < N; i++) begin : g
            logic        en, inok, dec_in, dec_from_bench;
            logic        cfg_clk, cfg_data, cfg_load;
            bit          cfg_run = 1'b0;
            wire         dec_m;
            wire         dec = dec_from_bench ? dec_in : dec_m;
            logic [4:0]  trim;
            logic        out_en, cmp_en, cal_en, rst, strobe, done;
            logic [23:0] tg;
            wire  [34:0] outs = {tg, done, strobe, rst, cal_en, cmp_en, out_en, trim};
            bit          was_low = 1'b0;
            int          seed = 1 + 7919 * i;

            cb_logic u_logic (.clk, .en, .dec, .inok, .cfg_clk, .cfg_data, .cfg_load, .trim,
                              .out_en, .cmp_en, .cal_en, .rst, .strobe, .done, .tg);
            cb_analog_model #(.T_LATCH(50.0)) u_ana (.trim, .out_en, .cmp_en, .cal_en, .rst,
                                                     .strobe, .dec(dec_m));

            always @(en) if (en === 1'b0) was_low = 1'b1;

            // each change read once its time step has settled (1 ps on): at EN's fall cb_cfg
            // clears tg a delta before cb_sar's release synchroniser clears the rest
            task automatic settled(input realtime t);
                #0.001;
                if (was_low && $isunknown(outs))
                    fail($sformatf({"copy %0d, output change at %0.3f ns: outputs %b ",
                                    "(tg done strobe rst cal_en cmp_en out_en trim)"}, i, t, outs));
            endtask

            always @(outs) fork settled($realtime); join_none

            // samples between the clock's edges and the inputs' changes
            initial begin
                #25;
                forever begin
                    if (was_low) begin
                        checks++;
                        if ($isunknown(outs))
                            fail($sformatf("copy %0d, sample: outputs %b", i, outs));
                    end
                    #50;
                end
            end

            function automatic logic level(input int r);
                case (r % 3)
                    0:       return 1'b0;
                    1:       return 1'b1;
                    default: return 1'bx;
                endcase
            endfunction

            // n half periods of random dec, inok, cfg_data, cfg_load and, while EN is low,
            // cfg_clk, each 250 ns after a clock edge
            task automatic wander(input int n);
                repeat (n) begin
                    dec_in   = level({$random(seed)});
                    inok     = level({$random(seed)});
                    cfg_data = level({$random(seed)});
                    cfg_load = level({$random(seed)});
                    if (!cfg_run) cfg_clk = level({$random(seed)});
                    #(T_CLK / 2);
                end
            endtask

            // cfg_clk at 10 MHz while cfg_run, cfg_data and cfg_load at random 0 or 1 at its
            // falling edges (cfg_load one time in eight)
            initial forever begin
                wait (cfg_run);
                cfg_clk = 1'b0;
                #10 cfg_clk = 1'b1;
                while (cfg_run) begin
                    #50 cfg_clk = 1'b0;
                    cfg_data = {$random(seed)} % 2;
                    cfg_load = ({$random(seed)} % 8 == 0);
                    #50 if (cfg_run) cfg_clk = 1'b1;
                end
            end

            initial begin
                int n;
                dec_from_bench = 1'b1;
                // the start
                if (i == 0) begin
                    #0 en = 1'b0;
                    dec_in = 1'bx;
                    inok = 1'bx;
                    cfg_clk = 1'bx;
                    cfg_data = 1'bx;
                    cfg_load = 1'bx;
                    #750;
                end else begin
                    en = 1'b1;
                    #750;
                    repeat (8 + 5 * i) begin
                        if (i == 3) en = ({$random(seed)} % 2) ? 1'b1 : 1'bx;
                        wander(2);
                    end
                    if (i == 2) #(T_CLK / 2);   // falls in the clock's low half
                    en = 1'b0;
                end
                // rounds of EN low and EN high
                for (int r = 0; r < ROUNDS; r++) begin
                    dec_from_bench = 1'b1;
                    wander(2 * (3 + {$random(seed)} % 6) + 1);
                    // EN rises with inok high, dec from the comparator, cfg_clk low and running
                    cfg_clk = 1'b0;
                    cfg_data = 1'b0;
                    cfg_load = 1'b0;
                    en = 1'b1;
                    inok = 1'b1;
                    dec_from_bench = 1'b0;
                    // the first and last rounds reach DONE with cfg_clk idle, on the cleared codes
                    cfg_run = (r != 0 && r != ROUNDS - 1);
                    n = (r == 0 || r == ROUNDS - 1) ? 60 : 5 + {$random(seed)} % 60;
                    repeat (n) begin
                        #(T_CLK);
                        inok = ({$random(seed)} % 5 != 0);
                    end
                    inok = 1'b1;
                    if ({$random(seed)} % 2) #(T_CLK / 2);
                    en = 1'b0;
                    cfg_run = 1'b0;
                end
                #(3 * T_CLK);
                if (!was_low) fail($sformatf("copy %0d: EN never low", i));
                finished++;
            end
        end
    endgenerate

    initial begin
        wait (finished == N);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
