// cb_sar: power-up trim search of cushion-bias. A phase register (IDLE, PRE, SRCH, DONE, HOLD),
// a cycle count and the bit under trial; each output is a flop, its next value computed from the
// present state, so nothing that drives an analog switch comes from a decode that could glitch.
// Two-flop synchronisers on the release of en and on inok; inok acts before DONE only, after
// four consecutive low samples.

`timescale 1ns/1ps

module cb_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       dec,
    input  logic       inok,
    output logic [4:0] trim,
    output logic       out_en,
    output logic       cmp_en,
    output logic       cal_en,
    output logic       rst,
    output logic       strobe,
    output logic       done
);

    localparam logic [4:0] PRESET   = 5'd12;  // K_CC = 2.000 at IOUT
    localparam logic [3:0] PRE_LAST = 4'd9;   // preset window: 10 cycles
    localparam logic [2:0] SUB_LAST = 3'd5;   // one bit: 1 set + 4 integrate + 1 strobe
    localparam logic [2:0] LOW_LAST = 3'd3;   // the 4th consecutive low inok sample acts

    // Phases
    localparam logic [2:0] S_IDLE = 3'd0;     // reset state, left at the first active edge
    localparam logic [2:0] S_PRE  = 3'd1;
    localparam logic [2:0] S_SRCH = 3'd2;
    localparam logic [2:0] S_DONE = 3'd3;
    localparam logic [2:0] S_HOLD = 3'd4;

    // reset synchroniser
    logic [1:0] rsync;
    logic       rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) rsync <= 2'b00;
        else     rsync <= {rsync[0], 1'b1};
    end
    assign rst_n = rsync[1];

    // inok synchroniser
    logic [1:0] isync;
    logic       inok_s;
    logic [2:0] lowcnt;    // consecutive low samples of inok_s, saturating at 4
    logic       inok_lost;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) isync <= 2'b00;
        else        isync <= {isync[0], inok};
    end
    assign inok_s = isync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                  lowcnt <= 3'd0;
        else if (inok_s)             lowcnt <= 3'd0;
        else if (lowcnt != 3'd4)     lowcnt <= lowcnt + 3'd1;
    end
    assign inok_lost = !inok_s && (lowcnt == LOW_LAST);

    // state
    logic [2:0] phase, phase_nx;
    logic [3:0] cnt, cnt_nx;     // preset window count, or the cycle within a bit
    logic [2:0] bitn, bitn_nx;   // bit under trial
    logic [4:0] trim_nx;
    logic       out_en_nx, cmp_en_nx, cal_en_nx, rst_nx, strobe_nx, done_nx;
    logic [4:0] kept;            // trim with the trial bit resolved by dec

    always_comb begin
        kept = trim;
        if (!dec) kept[bitn] = 1'b0;
    end

    always_comb begin
        // default: stay, outputs as they are
        phase_nx  = phase;
        cnt_nx    = cnt;
        bitn_nx   = bitn;
        trim_nx   = trim;
        out_en_nx = out_en;
        cmp_en_nx = cmp_en;
        cal_en_nx = cal_en;
        rst_nx    = rst;
        strobe_nx = strobe;
        done_nx   = done;

        case (phase)
            S_IDLE, S_PRE: begin
                if (phase == S_PRE && inok_lost) begin
                    phase_nx = S_HOLD;
                    cnt_nx   = 4'd0;
                end else if (phase == S_PRE && cnt == PRE_LAST) begin
                    phase_nx = S_SRCH;
                    cnt_nx   = 4'd0;
                    bitn_nx  = 3'd4;
                end else begin
                    phase_nx = S_PRE;
                    cnt_nx   = (phase == S_IDLE) ? 4'd0 : cnt + 4'd1;
                end
            end
            S_SRCH: begin
                if (inok_lost) begin
                    phase_nx = S_HOLD;
                    cnt_nx   = 4'd0;
                end else if (cnt == {1'b0, SUB_LAST}) begin
                    cnt_nx = 4'd0;
                    if (bitn == 3'd0) phase_nx = S_DONE;
                    else              bitn_nx  = bitn - 3'd1;
                end else begin
                    cnt_nx = cnt + 4'd1;
                end
            end
            S_HOLD: begin
                if (inok_s) begin
                    phase_nx = S_PRE;
                    cnt_nx   = 4'd0;
                end
            end
            default: ;  // S_DONE holds until en falls
        endcase

        // registered outputs, from the state being entered
        case (phase_nx)
            S_PRE, S_HOLD: begin
                trim_nx   = PRESET;
                out_en_nx = (phase_nx == S_PRE);  // a missing input turns IOUT off
                cmp_en_nx = 1'b0;
                cal_en_nx = 1'b1;
                rst_nx    = 1'b1;
                strobe_nx = 1'b0;
                done_nx   = 1'b0;
            end
            S_SRCH: begin
                out_en_nx = 1'b0;
                cmp_en_nx = 1'b1;
                cal_en_nx = 1'b1;
                done_nx   = 1'b0;
                rst_nx    = (cnt_nx == 4'd0);
                strobe_nx = (cnt_nx == {1'b0, SUB_LAST});
                if (cnt_nx == 4'd0) begin
                    // a new trial bit on the kept bits above it
                    if (phase == S_SRCH) trim_nx = kept;
                    else                 trim_nx = 5'd0;
                    trim_nx[bitn_nx] = 1'b1;
                end
            end
            S_DONE: begin
                if (phase == S_SRCH) trim_nx = kept;
                out_en_nx = 1'b1;
                cmp_en_nx = 1'b0;
                cal_en_nx = 1'b0;
                rst_nx    = 1'b0;
                strobe_nx = 1'b0;
                done_nx   = 1'b1;
            end
            default: ;  // S_IDLE is never entered again before a reset
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= S_IDLE;
            cnt    <= 4'd0;
            bitn   <= 3'd4;
            trim   <= PRESET;
            out_en <= 1'b0;
            cmp_en <= 1'b0;
            cal_en <= 1'b0;
            rst    <= 1'b0;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else begin
            phase  <= phase_nx;
            cnt    <= cnt_nx;
            bitn   <= bitn_nx;
            trim   <= trim_nx;
            out_en <= out_en_nx;
            cmp_en <= cmp_en_nx;
            cal_en <= cal_en_nx;
            rst    <= rst_nx;
            strobe <= strobe_nx;
            done   <= done_nx;
        end
    end

endmodule
