// cb_cfg_tb: cb_logic around cb_analog_model, the taps' outputs tg compared with a reference of
// cb_cfg stepped on the same cfg_clk edges (shift register, tap register, both cleared at EN's
// fall) and gated by a reference DONE (the 43rd clk edge after EN's rise). cfg_clk at 10 MHz
// unless a case says otherwise; cfg_data and cfg_load change at its falling edges, EN 250 ns
// from a clk edge. tg is sampled every 10 ns and 1 ns after each event, and every change of tg
// away from a cfg_clk rise, DONE's rise or EN's fall counts.
// Prints one line per failure with its case, then checks = N and failures = N.

`timescale 1ns/1ps

module cb_cfg_tb;

    localparam real T_CLK  = 1000.0;  // ns; clk rises at 500 + n * 1000 ns
    localparam real T_CFG  = 100.0;   // ns, 10 MHz
    localparam int  N_DONE = 43;      // clk edges from EN's rise to DONE

    // clocks and pins
    logic clk = 1'b0;
    always #(T_CLK / 2) clk = ~clk;

    logic        en, inok;
    logic        dec;
    logic        cfg_clk = 1'b0, cfg_data = 1'b0, cfg_load = 1'b0;
    logic [4:0]  trim;
    logic        out_en, cmp_en, cal_en, rst, strobe, done;
    logic [23:0] tg;

    cb_logic u_logic (.clk, .en, .dec, .inok, .cfg_clk, .cfg_data, .cfg_load,
                      .trim, .out_en, .cmp_en, .cal_en, .rst, .strobe, .done, .tg);

    cb_analog_model #(.T_LATCH(50.0)) u_ana (.trim, .out_en, .cmp_en, .cal_en, .rst, .strobe, .dec);

    int seed = 11;

    // failures
    int    failures = 0;
    int    checks   = 0;
    string case_name = "start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s at %0.1f ns", case_name, what, $realtime);
        end
    endtask

    // reference
    logic [23:0] r_sr = 24'd0, r_tap = 24'd0;
    int          r_edges = 0;          // clk edges with EN high since its rise
    bit          r_done = 1'b0;
    bit          dut_done = 1'b0;      // take the DUT's DONE as the reference (HOLD case)
    wire         g_done = dut_done ? (done === 1'b1) : r_done;
    wire [23:0]  r_tg = g_done ? r_tap : 24'd0;

    always @(posedge cfg_clk)
        if (en === 1'b1) begin
            if (cfg_load) r_tap = r_sr;
            else          r_sr  = {r_sr[22:0], cfg_data};
        end

    always @(posedge clk)
        if (en === 1'b1) begin
            r_edges++;
            if (r_edges >= N_DONE) r_done = 1'b1;
        end

    // monitors
    bit      mon_on = 1'b0;
    realtime t_event = -1.0e9;         // last cfg_clk rise, DONE rise or EN fall

    always @(negedge en) begin
        r_sr = 24'd0;
        r_tap = 24'd0;
        r_edges = 0;
        r_done = 1'b0;
        t_event = $realtime;
        #1 if (mon_on) check(tg === 24'd0, $sformatf("EN fall: tg %h", tg));
    end

    always @(posedge cfg_clk) begin
        t_event = $realtime;
        #1 if (mon_on) check(tg === r_tg, $sformatf("cfg_clk rise: tg %h, expected %h", tg, r_tg));
    end

    always @(posedge done) begin
        t_event = $realtime;
        #1 if (mon_on) check(tg === r_tg, $sformatf("DONE rise: tg %h, expected %h", tg, r_tg));
    end

    // a change of tg at t: an event in the same time step, read 1 ps later (the event's own
    // process may run after the change in that step)
    task automatic moved(input realtime t, input logic [23:0] v);
        #0.001;
        check(t_event > t - 0.0005 && t_event < t + 0.0005,
              $sformatf("tg moved to %h away from a cfg_clk rise, DONE or EN's fall", v));
    endtask

    always @(tg) if (mon_on) fork moved($realtime, tg); join_none

    initial begin
        #3.3;
        forever begin
            if (mon_on) begin
                check(tg === r_tg, $sformatf("sample: tg %h, expected %h", tg, r_tg));
                if (!dut_done)
                    check(done === r_done, $sformatf("DONE %b, expected %b", done, r_done));
            end
            #10;
        end
    end

    // steps
    // one cfg_clk period of length t from its falling edge: cfg_data and cfg_load set, rise, fall
    task automatic cfg_cycle(input logic d, input logic l, input real t = T_CFG);
        cfg_data = d;
        cfg_load = l;
        #(t / 2) cfg_clk = 1'b1;
        #(t / 2) cfg_clk = 1'b0;
    endtask

    // n bits of w, its bit n-1 first
    task automatic shift(input logic [31:0] w, input int n = 24, input real t = T_CFG);
        for (int j = n - 1; j >= 0; j--) cfg_cycle(w[j], 1'b0, t);
        cfg_data = 1'b0;
    endtask

    // a load edge; cfg_load high over n edges, cfg_data moving under it
    task automatic load(input int n = 1, input real t = T_CFG);
        repeat (n) cfg_cycle(1'($random(seed)), 1'b1, t);
        cfg_load = 1'b0;
        cfg_data = 1'b0;
    endtask

    // to 250 ns after the n-th rising clk edge from now
    task automatic clk_edges(input int n);
        repeat (n) @(posedge clk);
        #250;
    endtask

    // EN low for three clk edges, then high 250 ns after an edge
    task automatic raise_en();
        if (en !== 1'b0) en = 1'b0;
        clk_edges(3);
        en = 1'b1;
    endtask

    // to 250 ns after the k-th clk edge from EN's rise (k >= 0 edges seen)
    task automatic to_edge(input int k);
        while (r_edges < k) clk_edges(1);
    endtask

    task automatic after_done();
        to_edge(N_DONE + 4);
        check(done === 1'b1, "no DONE");
    endtask

    // cases
    // p shifted in and loaded in the preset window, zero until DONE, p from DONE; q shifted after
    // DONE leaves p until its load edge; EN's fall clears
    task automatic case_before_after(input logic [23:0] p, input logic [23:0] q);
        case_name = $sformatf("%h before DONE, %h after", p, q);
        raise_en();
        #37;
        shift(p);
        load();
        check(tg === 24'd0, $sformatf("loaded before DONE: tg %h", tg));
        after_done();
        check(tg === p, $sformatf("after DONE: tg %h, expected %h", tg, p));
        #13;
        shift(q);
        check(tg === p, $sformatf("q shifted, not loaded: tg %h, expected %h", tg, p));
        load();
        check(tg === q, $sformatf("q loaded: tg %h, expected %h", tg, q));
        clk_edges(2);
        en = 1'b0;
        #20;
        check(tg === 24'd0, $sformatf("EN low: tg %h", tg));
    endtask

    // several loads in the search: the last one holds at DONE; two after DONE
    task automatic case_several_loads();
        logic [23:0] w;
        case_name = "several loads before and after DONE";
        raise_en();
        #21;
        for (int i = 0; i < 5; i++) begin
            w = 24'($random(seed));
            shift(w);
            load();
            #(1000 * i + 777);
        end
        after_done();
        check(tg === w, $sformatf("after DONE: tg %h, expected %h", tg, w));
        for (int i = 0; i < 2; i++) begin
            w = 24'($random(seed));
            shift(w);
            load();
            check(tg === w, $sformatf("loaded after DONE: tg %h, expected %h", tg, w));
        end
        en = 1'b0;
    endtask

    // cfg_load held high over n edges, cfg_data moving: the shift register holds; 12 more bits
    // and a load then give the upper half of q under p's lower half
    task automatic case_load_held(input int n, input bit after);
        logic [23:0] p = 24'($random(seed)), q = 24'($random(seed));
        case_name = $sformatf("cfg_load held %0d edges %s DONE", n, after ? "after" : "before");
        raise_en();
        if (after) after_done();
        #41;
        shift(p);
        load(n);
        if (after) check(tg === p, $sformatf("held load: tg %h, expected %h", tg, p));
        shift(q[23:12], 12);
        load();
        after_done();
        check(tg === {p[11:0], q[23:12]},
              $sformatf("tg %h, expected %h", tg, {p[11:0], q[23:12]}));
        en = 1'b0;
    endtask

    // EN falls in a load cycle (before its edge, or after it with cfg_clk high), before or after
    // DONE; a load with no shift after EN's rise gives zero
    task automatic case_en_in_load(input bit after, input bit past_edge);
        logic [23:0] p = 24'($random(seed));
        case_name = $sformatf("EN dropped %s the load edge, %s DONE",
                              past_edge ? "after" : "before", after ? "after" : "before");
        raise_en();
        if (after) after_done();
        #29;
        if (after) begin
            shift(p);
            load();
            check(tg === p, $sformatf("loaded: tg %h, expected %h", tg, p));
        end
        shift(~p);
        cfg_load = 1'b1;
        if (past_edge) begin
            #(T_CFG / 2) cfg_clk = 1'b1;
            #(T_CFG / 4) en = 1'b0;
            #(T_CFG / 4) cfg_clk = 1'b0;
        end else begin
            #(T_CFG / 4) en = 1'b0;
            #(T_CFG / 4) cfg_clk = 1'b1;
            #(T_CFG / 2) cfg_clk = 1'b0;
        end
        cfg_load = 1'b0;
        check(tg === 24'd0, $sformatf("EN low: tg %h", tg));
        clk_edges(1);
        raise_en();
        #33;
        load();
        after_done();
        check(tg === 24'd0, $sformatf("a load with no shift after EN: tg %h", tg));
        en = 1'b0;
    endtask

    // p loaded in the preset window, EN falls k clk edges after its rise: zero; after EN's rise
    // the code is gone until loaded again
    task automatic case_en_in_search(input int k);
        logic [23:0] p = 24'($random(seed)) | 24'd1;
        case_name = $sformatf("EN dropped %0d edges after its rise, a code loaded", k);
        raise_en();
        #43;
        shift(p);
        load();
        to_edge(k);
        #(100 * (k % 5));
        en = 1'b0;
        #10;
        check(tg === 24'd0, $sformatf("EN low: tg %h", tg));
        raise_en();
        after_done();
        check(tg === 24'd0, $sformatf("after DONE with no load: tg %h", tg));
        shift(p);
        load();
        check(tg === p, $sformatf("loaded again: tg %h, expected %h", tg, p));
        en = 1'b0;
    endtask

    // EN falls after 10 bits of a shift; after its rise 24 bits load whole
    task automatic case_en_in_shift();
        logic [23:0] p = 24'($random(seed)), q = 24'($random(seed));
        case_name = "EN dropped in a shift";
        raise_en();
        #17;
        shift(p[23:14], 10);
        en = 1'b0;
        shift(p[13:0], 14);       // edges with EN low shift nothing
        raise_en();
        #17;
        load();
        shift(q);
        load();
        after_done();
        check(tg === q, $sformatf("tg %h, expected %h", tg, q));
        en = 1'b0;
    endtask

    // more than 24 bits: the last 24 count; the first edge 10 ns after EN's rise shifts
    task automatic case_long_shift();
        logic [31:0] w = 32'($random(seed));
        case_name = "30 bits from 10 ns after EN's rise";
        raise_en();
        cfg_data = w[29];
        #10 cfg_clk = 1'b1;
        #(T_CFG / 2) cfg_clk = 1'b0;
        shift(w, 29);
        load();
        after_done();
        check(tg === w[23:0], $sformatf("tg %h, expected %h", tg, w[23:0]));
        en = 1'b0;
    endtask

    // a load edge d ns from DONE's clk edge (d < 0 before it): each output takes its code at its
    // own event
    task automatic case_load_at_done(input real d);
        logic [23:0] p = 24'($random(seed)), q = 24'($random(seed));
        case_name = $sformatf("load edge %+0.0f ns from DONE's edge", d);
        raise_en();
        #19;
        shift(p);
        load();
        to_edge(N_DONE - 4);
        // DONE's edge 3750 ns on; 24 shift cycles and half a cycle to the load edge
        #(3750 + d - 24.5 * T_CFG);
        shift(q);
        load();
        after_done();
        check(tg === q, $sformatf("tg %h, expected %h", tg, q));
        en = 1'b0;
    endtask

    // slower and stopped cfg_clk: 1 MHz, and a shift stopped 10 us halfway with the clock low
    // and with it high
    task automatic case_slow_clock(input bit level);
        logic [23:0] p = 24'($random(seed)), q = 24'($random(seed));
        case_name = $sformatf("cfg_clk at 1 MHz, stopped %s", level ? "high" : "low");
        raise_en();
        #31;
        shift(p, 24, 1000.0);
        load(1, 1000.0);
        after_done();
        check(tg === p, $sformatf("1 MHz: tg %h, expected %h", tg, p));
        shift(q[23:12], 12);
        if (level) begin
            cfg_data = q[11];
            #(T_CFG / 2) cfg_clk = 1'b1;
            #10000;
            #(T_CFG / 2) cfg_clk = 1'b0;
            shift(q[10:0], 11);
        end else begin
            #10000;
            shift(q[11:0], 12);
        end
        check(tg === p, $sformatf("shifted: tg %h, expected %h", tg, p));
        load();
        check(tg === q, $sformatf("loaded: tg %h, expected %h", tg, q));
        en = 1'b0;
    endtask

    // inok lost before DONE: HOLD keeps DONE low and tg zero; DONE after inok's return gives the
    // code loaded before
    task automatic case_hold();
        logic [23:0] p = 24'($random(seed));
        case_name = "HOLD before DONE";
        dut_done = 1'b1;
        raise_en();
        #23;
        shift(p);
        load();
        clk_edges(15);
        inok = 1'b0;
        clk_edges(12);
        check(done === 1'b0 && tg === 24'd0 && out_en === 1'b0,
              $sformatf("HOLD: done %b tg %h", done, tg));
        inok = 1'b1;
        clk_edges(N_DONE + 3);
        check(done === 1'b1 && tg === p, $sformatf("after HOLD: done %b tg %h", done, tg));
        en = 1'b0;
        clk_edges(1);
        dut_done = 1'b0;
    endtask

    // run
    logic [23:0] pats [8] = '{24'hffffff, 24'h000000, 24'haaaaaa, 24'h555555,
                              24'h123456, 24'hfedcba, 24'h800001, 24'h000080};
    int at_edges [9] = '{2, 3, 8, 12, 20, 36, 42, 44, 46};
    real near_done [6] = '{-500.0, -25.0, -5.0, 5.0, 25.0, 500.0};

    initial begin
        en = 1'bx;
        inok = 1'b1;
        #10 en = 1'b0;
        clk_edges(2);
        mon_on = 1'b1;

        foreach (pats[i]) case_before_after(pats[i], ~pats[(i + 3) % 8]);
        for (int i = 0; i < 24; i += 5) case_before_after(24'd1 << i, 24'd1 << (23 - i));
        for (int i = 0; i < 4; i++) case_before_after(24'($random(seed)), 24'($random(seed)));
        case_several_loads();
        case_load_held(2, 1'b0);
        case_load_held(5, 1'b0);
        case_load_held(5, 1'b1);
        case_en_in_load(1'b0, 1'b0);
        case_en_in_load(1'b0, 1'b1);
        case_en_in_load(1'b1, 1'b0);
        case_en_in_load(1'b1, 1'b1);
        foreach (at_edges[i]) case_en_in_search(at_edges[i]);
        case_en_in_shift();
        case_long_shift();
        foreach (near_done[i]) case_load_at_done(near_done[i]);
        case_slow_clock(1'b0);
        case_slow_clock(1'b1);
        case_hold();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
