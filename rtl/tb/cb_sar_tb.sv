// cb_sar_tb: cb_sar around cb_analog_model, every output compared at each rising clock edge
// with the sequence of README.md (a reference stepped on the same edges), and the final code
// with the largest code whose I_CORR lies below I_REF + I_OS, found by a scan of the law.
// 1 MHz clock; en and inok change 250 ns from an edge, dec 50 ns after the strobe's rise.
// Prints one line per failure with its case, then checks = N and failures = N.

`timescale 1ns/1ps

module cb_sar_tb;

    localparam real T_CLK   = 1000.0;   // ns
    localparam real I_OS    = 0.3e-9;   // A, 0.3 % of I_REF
    localparam int  N_DONE  = 43;       // edges from EN's rise to DONE
    // {done, strobe, rst, cal_en, cmp_en, out_en, trim}
    localparam logic [10:0] RESET_VEC = {6'b000000, 5'd12};
    localparam logic [10:0] HOLD_VEC  = {6'b001100, 5'd12};

    // clock
    // clk_free rises at 500 + n * 1000 ns; clk follows it while clk_run, else keeps its level
    logic clk_free = 1'b0;
    logic clk_run  = 1'b1;
    logic clk      = 1'b0;
    always #(T_CLK / 2) clk_free = ~clk_free;
    always @(clk_free or clk_run) if (clk_run) clk = clk_free;

    // DUT and analog side
    logic       en, inok;
    logic       dec;
    logic [4:0] trim;
    logic       out_en, cmp_en, cal_en, rst, strobe, done;
    wire [10:0] outs = {done, strobe, rst, cal_en, cmp_en, out_en, trim};

    cb_sar u_sar (.clk, .en, .dec, .inok, .trim, .out_en, .cmp_en, .cal_en, .rst, .strobe, .done);

    cb_analog_model #(.T_LATCH(50.0)) u_ana (.trim, .out_en, .cmp_en, .cal_en, .rst, .strobe, .dec);

    // failures
    int    failures = 0;
    int    checks   = 0;
    string case_name = "start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s at %0.0f ns", case_name, what, $realtime);
        end
    endtask

    function automatic string show(input logic [10:0] v);
        return $sformatf("code %0d out_en %b cmp_en %b cal_en %b rst %b strobe %b done %b",
                         v[4:0], v[5], v[6], v[7], v[8], v[9], v[10]);
    endfunction

    // the law's code
    int exp_code;

    function automatic int scan_code();
        int code = 0;
        for (int c = 0; c < 32; c++)
            if (u_ana.i_corr(c) < u_ana.i_ref + u_ana.i_os) code = c;
        return code;
    endfunction

    // I_A = I_B placed so that the target is the law's code, its decision set by the offset's
    // sign: I_CORR(target) between I_REF and I_REF + I_OS for I_OS > 0, I_CORR(target + 1)
    // between I_REF + I_OS and I_REF for I_OS < 0
    task automatic set_target(input int target, input real ios);
        real i;
        real i_at = u_ana.i_ref + ios / 2.0;
        if (ios > 0.0) i = 64.0 * i_at / (51.5 + target);
        else           i = 64.0 * i_at / (52.5 + target);
        u_ana.set_currents(i, i, ios);
        exp_code = scan_code();
        check(exp_code == target, $sformatf("the law gives code %0d, not the target %0d",
                                            exp_code, target));
    endtask

    // reference sequence
    typedef enum int {R_RESET, R_PRE, R_SRCH, R_DONE, R_HOLD} rphase_t;
    rphase_t    r_ph;
    int         r_rel;            // release synchroniser: edges with en high, up to 2
    int         r_cnt, r_bit;
    int         r_lows;           // consecutive low synchronised inok samples, up to 4
    logic       r_s1, r_s2;       // inok synchroniser
    logic [4:0] r_code;           // bits kept above the bit under trial

    task automatic ref_reset();
        r_ph = R_RESET;
        r_rel = 0;
        r_s1 = 1'b0;
        r_s2 = 1'b0;
        r_lows = 0;
        r_cnt = 0;
        r_bit = 4;
        r_code = 5'd0;
    endtask

    task automatic ref_step();
        bit sync, lost;
        if (r_rel < 2) begin
            r_rel++;
            return;
        end
        sync = r_s2;
        lost = (r_ph == R_PRE || r_ph == R_SRCH) && !sync && r_lows == 3;
        r_lows = sync ? 0 : (r_lows < 4 ? r_lows + 1 : 4);
        r_s2 = r_s1;
        r_s1 = inok;
        case (r_ph)
            R_RESET: begin
                r_ph = R_PRE;
                r_cnt = 0;
            end
            R_PRE:
                if (lost) r_ph = R_HOLD;
                else if (r_cnt == 9) begin
                    r_ph = R_SRCH;
                    r_cnt = 0;
                    r_bit = 4;
                    r_code = 5'd0;
                end else r_cnt++;
            R_SRCH:
                if (lost) r_ph = R_HOLD;
                else if (r_cnt == 5) begin
                    r_code[r_bit] = exp_code[r_bit];
                    if (r_bit == 0) r_ph = R_DONE;
                    else begin
                        r_bit--;
                        r_cnt = 0;
                    end
                end else r_cnt++;
            R_HOLD:
                if (sync) begin
                    r_ph = R_PRE;
                    r_cnt = 0;
                end
            default: ;
        endcase
    endtask

    function automatic logic [10:0] ref_out();
        //                  done  strobe        rst           cal   cmp   out
        case (r_ph)
            R_PRE:  return {1'b0, 1'b0,         1'b1,         1'b1, 1'b0, 1'b1, 5'd12};
            R_HOLD: return {1'b0, 1'b0,         1'b1,         1'b1, 1'b0, 1'b0, 5'd12};
            R_SRCH: return {1'b0, 1'(r_cnt == 5), 1'(r_cnt == 0), 1'b1, 1'b1, 1'b0,
                            r_code | 5'(1 << r_bit)};
            R_DONE: return {1'b1, 1'b0,         1'b0,         1'b0, 1'b0, 1'b1, r_code};
            default: return {1'b0, 1'b0,        1'b0,         1'b0, 1'b0, 1'b0, 5'd12};
        endcase
    endfunction

    task automatic compare(input string when);
        logic [10:0] want = ref_out();
        check(outs === want, $sformatf("%s: %s, expected %s", when, show(outs), show(want)));
    endtask

    // monitors
    bit      mon_on = 1'b0;
    int      n_edges = 0;          // rising edges of clk
    int      done_edge = -1;       // edge at which DONE last rose
    realtime t_edge = -1.0e9;
    realtime t_enfall = -1.0e9;

    always @(posedge clk) begin
        n_edges++;
        t_edge = $realtime;
        if (en === 1'b1) ref_step();
        #200;
        if (mon_on) compare("cycle");
    end

    always @(negedge en) begin
        t_enfall = $realtime;
        ref_reset();
        #1;
        if (mon_on) compare("EN fall");
    end

    always @(posedge done) done_edge = n_edges;

    // an output moves only at a rising edge of clk or at EN's fall
    always @(outs)
        if (mon_on)
            check($realtime - t_edge < 1.0 || $realtime - t_enfall < 1.0,
                  $sformatf("outputs moved away from a clock edge: %s", show(outs)));

    // steps
    // to 250 ns after the n-th rising edge from now (clock high)
    task automatic edges(input int n);
        repeat (n) @(posedge clk);
        #250;
    endtask

    // EN low for three edges, then high 250 ns after an edge; returns that edge's number
    task automatic raise_en(output int e0);
        if (en !== 1'b0) en = 1'b0;
        edges(3);
        done_edge = -1;
        e0 = n_edges;
        en = 1'b1;
    endtask

    // from EN's rise (or the last restart) at edge e0: to three edges after DONE, then the
    // code, DONE's edge and I_OUT
    task automatic finish_search(input int e0);
        real half_step;
        while (n_edges < e0 + N_DONE + 3) edges(1);
        check(done === 1'b1 && trim === 5'(exp_code),
              $sformatf("end: %s, expected code %0d with DONE", show(outs), exp_code));
        check(done_edge == e0 + N_DONE,
              $sformatf("DONE rose %0d edges after the start, expected %0d",
                        done_edge - e0, N_DONE));
        half_step = u_ana.i_a * u_ana.i_b / (u_ana.i_a + u_ana.i_b) / 32.0 / 2.0;
        check(u_ana.i_out - (u_ana.i_ref + u_ana.i_os) <= half_step * 1.000001 &&
              (u_ana.i_ref + u_ana.i_os) - u_ana.i_out <= half_step * 1.000001,
              $sformatf("I_OUT %.4f nA more than half a step from I_REF + I_OS",
                        u_ana.i_out * 1e9));
    endtask

    // cases
    task automatic case_search(input int target, input real ios);
        int e0;
        case_name = $sformatf("search target %0d, I_OS %+.1f nA", target, ios * 1e9);
        set_target(target, ios);
        raise_en(e0);
        finish_search(e0);
    endtask

    // EN falls k edges after its rise (in the clock's high half for even k, low half for odd k),
    // stays low three edges, and a search from there must be whole
    task automatic case_en_drop(input int k);
        int e0;
        case_name = $sformatf("EN dropped %0d edges after its rise", k);
        set_target((7 * k) % 32, (k % 2) ? I_OS : -I_OS);
        raise_en(e0);
        edges(k);
        if (k % 2) #500;
        en = 1'b0;
        edges(3);
        check(outs === RESET_VEC, $sformatf("EN low: %s", show(outs)));
        set_target((7 * k + 11) % 32, (k % 2) ? -I_OS : I_OS);
        raise_en(e0);
        finish_search(e0);
    endtask

    task automatic case_en_drop_hold();
        int e0;
        case_name = "EN dropped in HOLD";
        set_target(21, I_OS);
        raise_en(e0);
        edges(15);
        inok = 1'b0;
        edges(12);
        check(r_ph == R_HOLD && outs === HOLD_VEC, $sformatf("HOLD: %s", show(outs)));
        en = 1'b0;
        edges(2);
        inok = 1'b1;
        edges(1);
        set_target(9, -I_OS);
        raise_en(e0);
        finish_search(e0);
    endtask

    // inok low for n samples from k edges after EN's rise: after the synchroniser's two
    // edges, the fourth low sample puts the logic in HOLD at edge k + 6, and not at k + 5
    task automatic case_inok(input int k, input int n);
        int e0, h;
        bit hold = (n >= 4) && (k + 6 <= N_DONE);
        case_name = $sformatf("inok low %0d samples from %0d edges after EN's rise", n, k);
        set_target((5 * k + n) % 32, (k % 2) ? I_OS : -I_OS);
        raise_en(e0);
        edges(k);
        inok = 1'b0;
        h = e0;
        for (int j = 1; j <= (n > 6 ? n : 6); j++) begin
            edges(1);
            if (j == n) begin
                inok = 1'b1;
                if (hold) h = n_edges;
            end
            if (j == 5 && k + 5 <= N_DONE)
                check(outs !== HOLD_VEC, $sformatf("HOLD after %0d low samples", j - 2));
            if (j == 6 && k + 6 <= N_DONE)
                check((outs === HOLD_VEC) == hold,
                      $sformatf("%0d low samples: %s", n, show(outs)));
        end
        finish_search(h);
    endtask

    task automatic case_inok_at_start();
        int e0, h;
        case_name = "inok low at EN's rise";
        set_target(27, -I_OS);
        inok = 1'b0;
        raise_en(e0);
        edges(20);
        check(outs === HOLD_VEC, $sformatf("inok low: %s, not HOLD", show(outs)));
        inok = 1'b1;
        h = n_edges;
        finish_search(h);
    endtask

    // after DONE, inok is ignored: code and DONE hold
    task automatic case_inok_after_done(input int n);
        int e0;
        logic [10:0] at_done;
        case_name = $sformatf("inok low %0d samples after DONE", n);
        set_target(n % 32, I_OS);
        raise_en(e0);
        finish_search(e0);
        at_done = outs;
        inok = 1'b0;
        for (int j = 0; j < n; j++) begin
            edges(1);
            check(outs === at_done, $sformatf("inok low: %s, was %s", show(outs), show(at_done)));
        end
        inok = 1'b1;
        edges(6);
        check(outs === at_done, $sformatf("inok back: %s, was %s", show(outs), show(at_done)));
    endtask

    // the clock held high (or low) for 20 periods k edges after EN's rise
    task automatic case_clock_stop(input int k, input bit level);
        int e0;
        logic [10:0] at_stop;
        case_name = $sformatf("clock held %s after edge %0d", level ? "high" : "low", k);
        set_target((3 * k + level) % 32, level ? I_OS : -I_OS);
        raise_en(e0);
        edges(k);
        if (!level) #500;
        clk_run = 1'b0;
        at_stop = outs;
        #(20 * T_CLK);
        check(outs === at_stop, $sformatf("clock stopped: %s, was %s", show(outs), show(at_stop)));
        clk_run = 1'b1;
        finish_search(e0);
    endtask

    // run
    int stops [7] = '{6, 13, 15, 18, 24, 31, 42};

    initial begin
        en = 1'bx;
        inok = 1'b1;
        ref_reset();
        #10 en = 1'b0;
        edges(2);
        mon_on = 1'b1;

        for (int t = 0; t < 32; t++) begin
            case_search(t, I_OS);
            case_search(t, -I_OS);
        end
        for (int k = 1; k <= N_DONE + 2; k++) case_en_drop(k);
        case_en_drop_hold();
        for (int k = 3; k <= 39; k += 6) case_inok(k, 3);
        for (int k = 3; k <= 39; k++) case_inok(k, 4);
        for (int k = 3; k <= 39; k += 4) case_inok(k, 12);
        case_inok_at_start();
        case_inok_after_done(4);
        case_inok_after_done(15);
        foreach (stops[i]) begin
            case_clock_stop(stops[i], 1'b1);
            case_clock_stop(stops[i], 1'b0);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
