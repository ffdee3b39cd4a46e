// dolmen_ctrl: sequencer, band search, lock detector, registers

`timescale 1ns / 1ps

module dolmen_ctrl #(
    parameter int WINDOW          = 64,    // count window W in refb cycles (8 to 128)
    parameter int LONG_WINDOW     = 256,   // refb cycles of the tie-break count
    parameter int BIAS_WAIT       = 300,   // refb cycles from reset to search
    parameter int SETTLE          = 32,    // refb cycles after a band change
    parameter int CLOSE_WAIT      = 8,     // refb cycles with cal low before pump_en
    parameter int ACQUIRE_TIMEOUT = 1024,  // refb cycles in acquire before a new search
    parameter int LOCK_RUN        = 256,   // phase_ok cycles needed for lock
    parameter int LOL_RUN         = 8,     // phase_ok lost cycles for loss of lock
    parameter int COARSE_SPAN     = 4,     // counts the best band may miss W by
    parameter int WATCHDOG        = 16     // fdiv cycles without refb edges, out of tracking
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
    localparam int KW = $clog2(LONG_WINDOW + 1);
    localparam int RW = $clog2(LOCK_RUN + LOL_RUN + 1);
    localparam int TIE_SPAN = 2;  // counts a window may be off at each of two bands
    localparam int FLUSH    = 3;  // refb cycles of the fdiv count's pipeline

    typedef enum logic [3:0] {
        BIAS      = 4'd0,
        START     = 4'd1,
        SETTLE_ST = 4'd2,
        COUNT     = 4'd3,
        NEIGHBOUR = 4'd4,
        PICK      = 4'd5,
        CLOSE     = 4'd6,
        ACQUIRE   = 4'd7,
        LOCKED    = 4'd8,
        HOLD      = 4'd9
    } state_t;

    typedef enum logic [2:0] {
        STEP_SAR    = 3'd0,
        STEP_LOW    = 3'd1,
        STEP_HIGH   = 3'd2,
        STEP_ONE    = 3'd3,
        STEP_LONG   = 3'd4,
        STEP_SECOND = 3'd5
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

    // Count refb edges in Gray code for the watchdog
    logic [2:0] ref_edges, ref_edges_next, ref_gray;

    assign ref_edges_next = ref_edges + 1'b1;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            ref_edges <= '0;
            ref_gray  <= '0;
        end else begin
            ref_edges <= ref_edges_next;
            ref_gray  <= ref_edges_next ^ (ref_edges_next >> 1);
        end

    // Tracking states, for the watchdog
    logic watch_pumps, watch_lock;

    // Sample the count on the falling fdiv edge, half a cycle from every refb edge in lock
    logic [2:0] ref_sample;

    always_ff @(negedge fdiv or negedge rst_n)
        if (!rst_n) ref_sample <= '0;
        else        ref_sample <= ref_gray;

    // Watchdog on fdiv. A count that has not moved over one fdiv cycle means no refb edge in it,
    // at any refb rate up to 7 x fdiv. In lock one such cycle is a missing edge. While the pumps
    // run, fdiv may be a few % fast and leave one cycle empty, so it takes two, and WATCHDOG
    // elsewhere. It needs no refb edge to raise ref_missing, which is why pump_en, lock and lol
    // are gated by it directly.
    localparam int WW = $clog2(WATCHDOG + 1);

    logic [1:0]    pumps_sync, lock_sync;
    logic [WW-1:0] limit;

    assign limit = lock_sync[1] ? WW'(1) : pumps_sync[1] ? WW'(2) : WW'(WATCHDOG);

    logic [2:0]    toggle_sync;
    logic [WW-1:0] quiet;

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) begin
            toggle_sync <= '0;
            quiet       <= '0;
            ref_missing <= 1'b0;
            pumps_sync  <= '0;
            lock_sync   <= '0;
        end else begin
            pumps_sync  <= {pumps_sync[0], watch_pumps};
            lock_sync   <= {lock_sync[0], watch_lock};
            toggle_sync <= ref_sample;
            if (ref_sample != toggle_sync) begin
                quiet       <= '0;
                ref_missing <= 1'b0;
            end else if (quiet + 1'b1 >= limit) begin
                ref_missing <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end

    // ref_missing seen by refb, on both edges. The first rising edge back always samples it
    // high, because clearing it takes that edge's count and two fdiv edges. In lock that rise
    // meets fdiv's, and the falling edge half a cycle later samples it cleanly.
    logic       missing_rise, missing_fall;
    logic [1:0] missing_sync;
    logic       ref_hold;

    always_ff @(negedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) missing_fall <= 1'b0;
        else            missing_fall <= ref_missing;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            missing_rise <= 1'b0;
            missing_sync <= '0;
        end else begin
            missing_rise <= ref_missing;
            missing_sync <= {missing_sync[0], missing_rise | missing_fall};
        end

    assign ref_lost = missing_sync[0] & ~missing_sync[1];
    assign ref_hold = ref_missing | missing_rise | missing_fall | (|missing_sync);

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
    logic [4:0]    second_band, second_band_n;
    logic [CW-1:0] second_miss, second_miss_n;
    logic [CW-1:0] long_miss, long_miss_n;
    logic          err_q, err_n;
    logic          lock_q, lock_n;
    logic          lol_q, lol_n;
    logic          pump_q;
    logic          win_start, win_stop;

    // Count over the window
    logic          win_busy, win_long, win_long_n;
    logic [KW-1:0] win_tick;
    logic [CW-1:0] win_mark;
    logic [CW-1:0] last_count;
    logic          win_done;
    logic [CW-1:0] win_count, win_miss, win_target;

    assign win_target = win_long ? CW'(LONG_WINDOW) : CW'(WINDOW);
    assign win_done   = win_busy && win_tick == KW'(win_target - 1'b1);
    assign win_count  = fdiv_count - win_mark;
    assign win_miss   = win_count >= win_target ? win_count - win_target : win_target - win_count;

    // Count phase_ok runs
    logic [RW-1:0] good_run, lost_run;
    logic          good_full, lost_full;

    assign good_full = good_run >= RW'(LOCK_RUN);
    assign lost_full = lost_run >= RW'(LOL_RUN);

    // Pick the next state
    logic [4:0]    pick_band;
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
        best_miss_n   = best_miss;
        second_band_n = second_band;
        second_miss_n = second_miss;
        long_miss_n   = long_miss;
        err_n         = err_q;
        lock_n        = lock_q;
        lol_n         = lol_q;
        win_start     = 1'b0;
        win_stop      = 1'b0;
        win_long_n    = 1'b0;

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
                tried_n       = '0;
                best_miss_n   = '1;
                best_band_n   = 5'd16;
                second_miss_n = '1;
                second_band_n = 5'd16;
                sar_code_n    = '0;
                sar_bit_n     = 3'd4;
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
                    win_start  = 1'b1;
                    win_long_n = step == STEP_LONG || step == STEP_SECOND;
                    state_n    = COUNT;
                end

            // Keep the best two bands, which the long counts then compare
            COUNT:
                if (win_done) begin
                    timer_n = '0;
                    if (step != STEP_LONG && step != STEP_SECOND) begin
                        tried_n[band_q] = 1'b1;
                        best_band_n     = pick_band;
                        best_miss_n     = pick_miss;
                        if (win_miss >= best_miss && win_miss < second_miss) begin
                            second_band_n = band_q;
                            second_miss_n = win_miss;
                        end else if (win_miss < best_miss) begin
                            second_band_n = best_band;
                            second_miss_n = best_miss;
                        end
                    end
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
                        STEP_LONG: begin
                            long_miss_n = win_miss;
                            band_n      = second_band;
                            step_n      = STEP_SECOND;
                            state_n     = SETTLE_ST;
                        end
                        default: begin
                            if (win_miss < long_miss) best_band_n = band_q;
                            step_n  = STEP_ONE;
                            state_n = PICK;
                        end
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

            // Keep the best band. If none fits, flag it and search again with cal held. If the
            // second best is within the two counts that one window cannot resolve, count both
            // again over LONG_WINDOW and keep the nearer.
            PICK: begin
                band_n  = best_band;
                err_n   = best_miss > CW'(COARSE_SPAN);
                timer_n = '0;
                if (err_n) begin
                    state_n = START;
                end else if (step != STEP_ONE && second_miss <= best_miss + CW'(TIE_SPAN)) begin
                    step_n  = STEP_LONG;
                    state_n = SETTLE_ST;
                end else begin
                    state_n = CLOSE;
                end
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

            // Controls held after a missing reference: close again if the band still counts.
            // The window waits for the fdiv count's pipeline to refill.
            HOLD:
                if (!win_busy && timer == TW'(FLUSH)) begin
                    win_start = 1'b1;
                end else if (win_done) begin
                    timer_n = '0;
                    if (win_miss <= CW'(1)) state_n = CLOSE;
                    else                    state_n = START;
                end

            default:
                state_n = START;
        endcase

        // A missing reference holds the controls once the loop is closed and restarts the
        // search before that. Register writes restart the search.
        if (state != BIAS && ref_lost) begin
            if (state == LOCKED) lol_n = 1'b1;
            lock_n     = 1'b0;
            win_start  = 1'b0;
            win_long_n = 1'b0;
            timer_n    = '0;
            if (state == CLOSE || tracking || state == HOLD) begin
                win_stop = 1'b1;
                state_n  = HOLD;
            end else begin
                state_n = START;
            end
        end
        if (state != BIAS && restart) begin
            lock_n    = 1'b0;
            win_start = 1'b0;
            state_n   = START;
        end
    end

    // Tell the watchdog the state
    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            watch_pumps <= 1'b0;
            watch_lock  <= 1'b0;
        end else begin
            watch_pumps <= state_n == ACQUIRE || state_n == LOCKED || state_n == HOLD;
            watch_lock  <= state_n == LOCKED;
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
            best_miss   <= '1;
            second_band <= 5'd16;
            second_miss <= '1;
            long_miss   <= '1;
            err_q     <= 1'b0;
            lock_q    <= 1'b0;
            lol_q     <= 1'b0;
            cal       <= 1'b1;
            pump_q    <= 1'b0;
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
            best_miss   <= best_miss_n;
            second_band <= second_band_n;
            second_miss <= second_miss_n;
            long_miss   <= long_miss_n;
            err_q     <= err_n;
            lock_q    <= lock_n;
            lol_q     <= lol_n;

            // Close: cal drops first, then pump_en and div_rstb change on one edge.
            cal      <= !(state_n == CLOSE || state_n == ACQUIRE || state_n == LOCKED
                          || state_n == HOLD);
            pump_q   <= state_n == ACQUIRE || state_n == LOCKED;
            div_rstb <= !(state_n == BIAS || state_n == CLOSE);
        end

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            win_busy <= 1'b0;
            win_long <= 1'b0;
            win_tick <= '0;
            win_mark <= '0;
        end else if (state_n == START || win_stop) begin
            win_busy <= 1'b0;
        end else if (win_start) begin
            win_busy <= 1'b1;
            win_long <= win_long_n;
            win_tick <= '0;
            win_mark <= fdiv_count;
        end else if (win_done) begin
            win_busy <= tracking && (state_n == ACQUIRE || state_n == LOCKED);
            win_long <= 1'b0;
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
    assign pump_en    = pump_q & ~ref_hold;
    assign lock       = lock_q & ~ref_hold;
    assign lol        = lol_q | ref_hold;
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
