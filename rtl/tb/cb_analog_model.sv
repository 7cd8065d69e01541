// cb_analog_model: the analog side of cb_sar in the search, as its equations.
//   I_CORR = K_s(code) * I_A * I_B / (I_A + I_B),  K_s = (51.5 + code) / 32, into the comparator
//            node while cmp_en (the cascodes steered to it)
//   I_OUT  = K_o(code) * I_A * I_B / (I_A + I_B),  K_o = (52 + code) / 32, at IOUT while out_en
//   I_REF  = I_IN / 100 into the node while cal_en (the reference mirror on)
// The node integrates I_REF + I_OS - I_CORR from the fall of rst (held at vg while rst is high);
// the strobe's rising edge latches dec = (charge > 0) after T_LATCH; cal_en low holds dec low.
// I_OS is the comparator's offset referred to the node's current: dec high when
// I_CORR < I_REF + I_OS.

`timescale 1ns/1ps

module cb_analog_model #(
    parameter real T_LATCH = 20.0    // ns, strobe to dec (StrongARM and NOR latch)
) (
    input  logic [4:0] trim,
    input  logic       out_en,
    input  logic       cmp_en,
    input  logic       cal_en,
    input  logic       rst,
    input  logic       strobe,
    output logic       dec
);

    real i_a  = 100e-9;   // A, N path's 100 nA
    real i_b  = 100e-9;   // A, P path's 100 nA
    real i_ref = 100e-9;  // A, I_IN / 100
    real i_os = 0.0;      // A, offset

    real q;               // C, node charge from the fall of rst
    real i_node;          // A, net current into the node
    real t_last;          // ns, time of the last update of q
    real i_out;           // A, at IOUT
    logic latch;

    function automatic real k_s(input int code);
        return (51.5 + code) / 32.0;
    endfunction

    function automatic real k_o(input int code);
        return (52.0 + code) / 32.0;
    endfunction

    function automatic real i_corr(input int code);
        return k_s(code) * i_a * i_b / (i_a + i_b);
    endfunction

    function automatic real i_iout(input int code);
        return k_o(code) * i_a * i_b / (i_a + i_b);
    endfunction

    task automatic set_currents(input real ia, input real ib, input real ios);
        i_a  = ia;
        i_b  = ib;
        i_os = ios;
    endtask

    // piecewise-constant currents: q integrates up to each change of the controls
    task automatic integrate();
        q = q + i_node * ($realtime - t_last) * 1e-9;
        t_last = $realtime;
    endtask

    initial begin
        q = 0.0;
        i_node = 0.0;
        t_last = 0.0;
        latch = 1'b0;
    end

    always @(trim, out_en, cmp_en, cal_en, rst) begin
        integrate();
        i_node = 0.0;
        if (cal_en === 1'b1) i_node = i_node + i_ref + i_os;
        if (cmp_en === 1'b1) i_node = i_node - i_corr(trim);
        if (rst !== 1'b0) q = 0.0;
        i_out = (out_en === 1'b1) ? i_iout(trim) : 0.0;
    end

    always @(posedge strobe) begin
        integrate();
        if (cal_en === 1'b1) latch <= #(T_LATCH) (q > 0.0);
    end

    always @(cal_en) if (cal_en !== 1'b1) latch = 1'b0;

    assign dec = latch & cal_en;

endmodule
