// dolmen_ctrl: sequencer, band search, lock detector, registers

`timescale 1ns / 1ps

module dolmen_ctrl #(
    parameter int WINDOW          = 64,    // count window W in refb cycles (8 to 128)
    parameter int BIAS_WAIT       = 300,   // refb cycles from reset to search
    parameter int SETTLE          = 32,    // refb cycles after a band change
    parameter int CLOSE_WAIT      = 8,     // refb cycles with cal low before pump_en
    parameter int ACQUIRE_TIMEOUT = 1024,  // refb cycles in acquire before a new search
    parameter int LOCK_RUN        = 64,    // phase_ok cycles needed for lock
    parameter int LOL_RUN         = 8,     // phase_ok lost cycles for loss of lock
    parameter int COARSE_SPAN     = 4,     // counts the best band may miss W by
    parameter int WATCHDOG        = 16     // fdiv cycles without refb for loss of lock
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       phase_ok,
    input  logic       sel,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic [4:0] band,
    output logic       cal,
    output logic       pump_en,
    output logic       div_rstb,
    output logic       lock,
    output logic       lol,
    output logic       err_noband
);

    localparam int CW = 10;
    localparam int TW = $clog2(BIAS_WAIT + ACQUIRE_TIMEOUT + SETTLE + CLOSE_WAIT + 1);
    localparam int KW = $clog2(WINDOW + 1);
    localparam int RW = $clog2(LOCK_RUN + LOL_RUN + 1);

    typedef enum logic [3:0] {
        BIAS      = 4'd0,
        START     = 4'd1,
        SETTLE_ST = 4'd2,
        COUNT     = 4'd3,
        NEIGHBOUR = 4'd4,
        PICK      = 4'd5,
        CLOSE     = 4'd6,
        ACQUIRE   = 4'd7,
        LOCKED    = 4'd8
    } state_t;

    typedef enum logic [1:0] {
        STEP_SAR  = 2'd0,
        STEP_LOW  = 2'd1,
        STEP_HIGH = 2'd2,
        STEP_ONE  = 2'd3
    } step_t;

    // Release reset on refb
    logic [1:0] rst_sync;
    logic       rst_ref_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_ref_n = rst_sync[1];

    // Count fdiv and watch refb
    logic [CW-1:0] fdiv_count;
    logic          ref_missing, ref_lost;

    function automatic logic [CW-1:0] to_gray(input logic [CW-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [CW-1:0] from_gray(input logic [CW-1:0] gray);
        logic [CW-1:0] value;
        value[CW-1] = gray[CW-1];
        for (int i = CW - 2; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    // Count fdiv edges in Gray code, in fdiv's own domain
    logic [CW-1:0] gray_fdiv;

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) gray_fdiv <= '0;
        else        gray_fdiv <= to_gray(from_gray(gray_fdiv) + 1'b1);

    // Sample on the falling refb edge. In lock fdiv rises with refb, half a cycle away from
    // this edge, so the sample is exact; out of lock one Gray bit may resolve either way and
    // the second falling-edge stage gives it a whole cycle to settle.
    logic [CW-1:0] gray_sample, gray_hold;

    always_ff @(negedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            gray_sample <= '0;
            gray_hold   <= '0;
        end else begin
            gray_sample <= gray_fdiv;
            gray_hold   <= gray_sample;
        end

    // Decode on the rising edge, leaving the window arithmetic a whole cycle
    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) fdiv_count <= '0;
        else            fdiv_count <= from_gray(gray_hold);

    // Toggle on refb for the watchdog
    logic ref_toggle;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) ref_toggle <= 1'b0;
        else            ref_toggle <= ~ref_toggle;

    // Watchdog on fdiv. It needs no refb edge to raise ref_missing, which is why lock and lol
    // are gated by it directly.
    localparam int WW = $clog2(WATCHDOG + 1);

    logic [2:0]    toggle_sync;
    logic [WW-1:0] quiet;

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) begin
            toggle_sync <= '0;
            quiet       <= '0;
            ref_missing <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            if (toggle_sync[2] != toggle_sync[1]) begin
                quiet       <= '0;
                ref_missing <= 1'b0;
            end else if (quiet == WW'(WATCHDOG - 1)) begin
                ref_missing <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end

    // ref_missing rise seen by refb. Its first edge back always samples it high, because
    // clearing it takes that edge's toggle and two fdiv edges.
    logic [2:0] missing_sync;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) missing_sync <= '0;
        else            missing_sync <= {missing_sync[1:0], ref_missing};

    assign ref_lost = missing_sync[1] & ~missing_sync[2];

    // Synchronise phase_ok
    logic [1:0] phase_sync;
    logic       phase_good;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) phase_sync <= '0;
        else            phase_sync <= {phase_sync[0], phase_ok};

    assign phase_good = phase_sync[1];

    // Hold the registers
    logic       override_en;
    logic [4:0] override_band;
    logic       reg_write, restart;

    wire unused_wdata = ^wdata[7:5];

    assign reg_write = sel & we;
    assign restart   = reg_write & (addr == 4'h0 || addr == 4'h1);

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            override_en   <= 1'b0;
            override_band <= 5'd16;
        end else if (reg_write) begin
            if (addr == 4'h0) override_en   <= wdata[0];
            if (addr == 4'h1) override_band <= wdata[4:0];
        end

    // State
    state_t        state, state_n;
    step_t         step, step_n;
    logic [TW-1:0] timer, timer_n;
    logic [4:0]    band_q, band_n;
    logic [4:0]    sar_code, sar_code_n;
    logic [2:0]    sar_bit, sar_bit_n;
    logic [4:0]    centre, centre_n;
    logic [31:0]   tried, tried_n;
    logic [4:0]    best_band, best_band_n;
    logic [CW-1:0] best_miss, best_miss_n;
    logic          err_q, err_n;
    logic          lock_q, lock_n;
    logic          lol_q, lol_n;
    logic          win_start;

    // Count over the window
    logic          win_busy;
    logic [KW-1:0] win_tick;
    logic [CW-1:0] win_mark;
    logic [CW-1:0] last_count;
    logic          win_done;
    logic [CW-1:0] win_count, win_miss;

    assign win_done  = win_busy && win_tick == KW'(WINDOW - 1);
    assign win_count = fdiv_count - win_mark;
    assign win_miss  = win_count >= CW'(WINDOW) ? win_count - CW'(WINDOW)
                                                : CW'(WINDOW) - win_count;

    // Count phase_ok runs
    logic [RW-1:0] good_run, lost_run;
    logic          good_full, lost_full;

    assign good_full = good_run >= RW'(LOCK_RUN);
    assign lost_full = lost_run >= RW'(LOL_RUN);

    // Pick the next state
    logic [4:0] pick_band;
    logic [CW-1:0] pick_miss;
    logic [4:0] accepted;
    logic       tracking;

    always_comb begin
        state_n     = state;
        step_n      = step;
        timer_n     = timer + 1'b1;
        band_n      = band_q;
        sar_code_n  = sar_code;
        sar_bit_n   = sar_bit;
        centre_n    = centre;
        tried_n     = tried;
        best_band_n = best_band;
        best_miss_n = best_miss;
        err_n       = err_q;
        lock_n      = lock_q;
        lol_n       = lol_q;
        win_start   = 1'b0;

        // Take the best band so far, this count included
        pick_band = best_band;
        pick_miss = best_miss;
        if (win_done && win_miss < best_miss) begin
            pick_band = band_q;
            pick_miss = win_miss;
        end
        accepted = win_count <= CW'(WINDOW) ? band_q : sar_code;
        tracking = state == ACQUIRE || state == LOCKED;

        case (state)
            BIAS:
                if (timer == TW'(BIAS_WAIT - 1)) state_n = START;

            START: begin
                tried_n     = '0;
                best_miss_n = '1;
                best_band_n = 5'd16;
                sar_code_n  = '0;
                sar_bit_n   = 3'd4;
                if (override_en) begin
                    band_n = override_band;
                    step_n = STEP_ONE;
                end else begin
                    band_n = 5'd16;
                    step_n = STEP_SAR;
                end
                timer_n = '0;
                state_n = SETTLE_ST;
            end

            SETTLE_ST:
                if (timer == TW'(SETTLE - 1)) begin
                    win_start = 1'b1;
                    state_n   = COUNT;
                end

            COUNT:
                if (win_done) begin
                    tried_n[band_q] = 1'b1;
                    best_band_n     = pick_band;
                    best_miss_n     = pick_miss;
                    timer_n         = '0;
                    case (step)
                        STEP_SAR:
                            if (sar_bit != 3'd0) begin
                                sar_code_n = accepted;
                                sar_bit_n  = sar_bit - 1'b1;
                                band_n     = accepted | (5'd1 << (sar_bit - 1'b1));
                                state_n    = SETTLE_ST;
                            end else begin
                                centre_n = pick_band;
                                step_n   = STEP_LOW;
                                state_n  = NEIGHBOUR;
                            end
                        STEP_LOW: begin
                            step_n  = STEP_HIGH;
                            state_n = NEIGHBOUR;
                        end
                        STEP_HIGH, STEP_ONE:
                            state_n = PICK;
                    endcase
                end

            // Count the neighbours of the SAR result not yet counted
            NEIGHBOUR: begin
                timer_n = '0;
                if (step == STEP_LOW) begin
                    if (centre != 5'd0 && !tried[centre - 1'b1]) begin
                        band_n  = centre - 1'b1;
                        state_n = SETTLE_ST;
                    end else begin
                        step_n = STEP_HIGH;
                    end
                end else if (centre != 5'd31 && !tried[centre + 1'b1]) begin
                    band_n  = centre + 1'b1;
                    state_n = SETTLE_ST;
                end else begin
                    state_n = PICK;
                end
            end

            // Keep the best band. If none fits, flag it and search again with cal held.
            PICK: begin
                band_n  = best_band;
                err_n   = best_miss > CW'(COARSE_SPAN);
                timer_n = '0;
                if (err_n) state_n = START;
                else       state_n = CLOSE;
            end

            CLOSE:
                if (timer == TW'(CLOSE_WAIT - 1)) begin
                    timer_n   = '0;
                    win_start = 1'b1;
                    state_n   = ACQUIRE;
                end

            ACQUIRE:
                if (win_done && win_count == CW'(WINDOW) && good_full) begin
                    lock_n  = 1'b1;
                    lol_n   = 1'b0;
                    state_n = LOCKED;
                end else if (timer == TW'(ACQUIRE_TIMEOUT - 1)) begin
                    state_n = START;
                end

            LOCKED:
                if ((win_done && win_count != CW'(WINDOW)) || lost_full) begin
                    lock_n  = 1'b0;
                    lol_n   = 1'b1;
                    state_n = START;
                end

            default:
                state_n = START;
        endcase

        // Missing reference and register writes restart the search.
        if (state != BIAS && (ref_lost || restart)) begin
            if (state == LOCKED && ref_lost) lol_n = 1'b1;
            lock_n    = 1'b0;
            win_start = 1'b0;
            state_n   = START;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state     <= BIAS;
            step      <= STEP_SAR;
            timer     <= '0;
            band_q    <= 5'd16;
            sar_code  <= '0;
            sar_bit   <= 3'd4;
            centre    <= 5'd16;
            tried     <= '0;
            best_band <= 5'd16;
            best_miss <= '1;
            err_q     <= 1'b0;
            lock_q    <= 1'b0;
            lol_q     <= 1'b0;
            cal       <= 1'b1;
            pump_en   <= 1'b0;
            div_rstb  <= 1'b0;
        end else begin
            state     <= state_n;
            step      <= step_n;
            timer     <= timer_n;
            band_q    <= band_n;
            sar_code  <= sar_code_n;
            sar_bit   <= sar_bit_n;
            centre    <= centre_n;
            tried     <= tried_n;
            best_band <= best_band_n;
            best_miss <= best_miss_n;
            err_q     <= err_n;
            lock_q    <= lock_n;
            lol_q     <= lol_n;

            // Close: cal drops first, then pump_en and div_rstb change on one edge.
            cal      <= !(state_n == CLOSE || state_n == ACQUIRE || state_n == LOCKED);
            pump_en  <= state_n == ACQUIRE || state_n == LOCKED;
            div_rstb <= !(state_n == BIAS || state_n == CLOSE);
        end

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            win_busy <= 1'b0;
            win_tick <= '0;
            win_mark <= '0;
        end else if (state_n == START) begin
            win_busy <= 1'b0;
        end else if (win_start) begin
            win_busy <= 1'b1;
            win_tick <= '0;
            win_mark <= fdiv_count;
        end else if (win_done) begin
            win_busy <= tracking && (state_n == ACQUIRE || state_n == LOCKED);
            win_tick <= '0;
            win_mark <= fdiv_count;
        end else if (win_busy) begin
            win_tick <= win_tick + 1'b1;
        end

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n)    last_count <= '0;
        else if (win_done) last_count <= win_count;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            good_run <= '0;
            lost_run <= '0;
        end else if (!tracking) begin
            good_run <= '0;
            lost_run <= '0;
        end else if (phase_good) begin
            if (!good_full) good_run <= good_run + 1'b1;
            lost_run <= '0;
        end else begin
            good_run <= '0;
            if (!lost_full) lost_run <= lost_run + 1'b1;
        end

    // Drive the outputs
    assign band       = band_q;
    assign lock       = lock_q & ~ref_missing;
    assign lol        = lol_q | ref_missing;
    assign err_noband = err_q;

    logic [7:0] count_low, count_high;

    assign count_low  = last_count[7:0];
    assign count_high = 8'(last_count >> 8);

    always_comb
        case (addr)
            4'h0:    rdata = {7'd0, override_en};
            4'h1:    rdata = {3'd0, override_band};
            4'h2:    rdata = {state, ref_missing, err_q, lol, lock};
            4'h3:    rdata = {3'd0, band_q};
            4'h4:    rdata = count_low;
            4'h5:    rdata = count_high;
            default: rdata = 8'd0;
        endcase

endmodule
