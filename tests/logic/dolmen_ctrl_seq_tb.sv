// dolmen_ctrl sequence check

`timescale 1ns / 1ps

module dolmen_ctrl_seq_tb;

    localparam real REF_PERIOD = 4.0;  // 250 MHz
    localparam int  WINDOW     = 64;

    logic       clk_ref = 1'b0, rst_n = 1'b0, fdiv = 1'b1, phase_ok = 1'b0;
    logic       sel = 1'b0, we = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h0, rdata;
    logic [4:0] band;
    logic       cal, pump_en, div_rstb, lock, lol, err_noband;

    dolmen_ctrl dut (.*);

    // Reference, stoppable
    logic ref_run = 1'b1;

    always #(REF_PERIOD / 2) if (ref_run) clk_ref = ~clk_ref;

    // Divider: f(band) = fref * (offset + step * band), locked once the loop is closed long
    // enough on a band within the coarse reach. Steps of 3.9 % and a reach of 7.8 % are about
    // the band step at 4 GHz and the smallest coarse half-span of the osc bench.
    typedef enum {FREE, LOCKED, STOPPED} mode_t;

    mode_t mode = FREE;
    real   offset = 0.45, step = 0.039, reach = 0.078;
    real   acquire_ns = 300.0;
    int    failures = 0;

    function automatic real ratio(input logic [4:0] code);
        return offset + step * code;
    endfunction

    function automatic real half_period();
        return REF_PERIOD / ratio(band) / 2.0;
    endfunction

    initial forever begin
        if (!div_rstb) begin
            fdiv = 1'b1;
            wait (div_rstb === 1'b1);
            #(half_period()) fdiv = 1'b0;
            #(half_period());
        end else if (mode == LOCKED) begin
            @(posedge clk_ref or mode);
            if (mode == LOCKED && clk_ref) begin
                #0.03 fdiv = 1'b1;
                #(REF_PERIOD / 2) fdiv = 1'b0;
            end
        end else if (mode == STOPPED) begin
            #1;
        end else begin
            fdiv = 1'b1;
            #(half_period()) fdiv = 1'b0;
            #(half_period());
        end
    end

    // Loop model: lock after acquire_ns of pumping on a band within reach
    realtime pump_rose;

    always @(posedge pump_en) pump_rose = $realtime;

    // Knock the loop out of lock until the next close
    task automatic unlock();
        pump_rose = 1.0e12;
        mode      = FREE;
        phase_ok  = 1'b0;
    endtask

    always #10 begin
        if (pump_en && mode == FREE && $realtime - pump_rose >= acquire_ns
            && (ratio(band) - 1.0) ** 2 < reach ** 2) begin
            mode     = LOCKED;
            phase_ok = 1'b1;
        end
    end

    always @(negedge pump_en) begin
        if (mode == LOCKED) mode = FREE;
        phase_ok = 1'b0;
    end

    // Close order and pumps off while cal holds the controls
    time cal_fell;

    always @(negedge cal) begin
        cal_fell = $time;
        $display("close: cal falls at %0.3f us, band %0d", $realtime / 1000.0, band);
    end

    always @(posedge pump_en) begin
        #0.001;
        if (!div_rstb) begin
            $display("FAIL: pump_en rose without div_rstb at %0t", $time);
            failures++;
        end
        if (cal || $time - cal_fell < REF_PERIOD) begin
            $display("FAIL: pump_en rose before cal fell a cycle earlier at %0t", $time);
            failures++;
        end
    end

    always @(posedge div_rstb) begin
        #0.001;
        if (!cal && !pump_en) begin
            $display("FAIL: div_rstb released without pump_en after close at %0t", $time);
            failures++;
        end
    end

    always @(posedge clk_ref) if (cal && pump_en) begin
        $display("FAIL: pump_en high while cal holds the controls at %0t", $time);
        failures++;
    end

    // Lock only after an exact window and 64 cycles of phase_ok
    int phase_run = 0;

    always @(posedge clk_ref) phase_run = phase_ok ? phase_run + 1 : 0;

    always @(posedge lock) begin
        if (phase_run < 64 || dut.last_count != WINDOW) begin
            $display("FAIL: lock with phase_ok run %0d and count %0d at %0t", phase_run,
                     dut.last_count, $time);
            failures++;
        end
    end

    // Helpers
    task automatic check(input string what, input bit ok);
        $display("%s: %s (t = %0.3f us, band %0d, last count %0d)", ok ? "pass" : "FAIL", what,
                 $realtime / 1000.0,
                 band, dut.last_count);
        if (!ok) failures++;
    endtask

    // Read outputs 1 ps after they change: lock, lol and pump_en are gated after their flops,
    // so each settles a step after the flop outputs of its edge.
    task automatic wait_lock(input real limit_ns, output bit ok);
        fork
            begin wait (lock === 1'b1); #0.001 ok = 1'b1; end
            begin #(limit_ns); ok = 1'b0; end
        join_any
        disable fork;
    endtask

    task automatic write_reg(input logic [3:0] where, input logic [7:0] value);
        @(negedge clk_ref);
        sel = 1'b1; we = 1'b1; addr = where; wdata = value;
        @(negedge clk_ref);
        sel = 1'b0; we = 1'b0;
    endtask

    function automatic logic [4:0] nearest_band();
        real miss, best_miss = 1.0e9;
        logic [4:0] best = '0;
        for (int code = 0; code < 32; code++) begin
            miss = (ratio(code[4:0]) - 1.0) ** 2;
            if (miss < best_miss) begin
                best_miss = miss;
                best = code[4:0];
            end
        end
        return best;
    endfunction

    bit  ok;
    int  count;
    real saved_offset;

    initial begin
        // Reset and first lock
        $display("step: reset, bias wait, search, close, lock");
        #(10 * REF_PERIOD) rst_n = 1'b1;
        wait_lock(15000.0, ok);
        check("first lock within 15 us", ok);
        check("band nearest target", band == nearest_band() || band == nearest_band() + 1'b1
                                     || band == nearest_band() - 1'b1);
        addr = 4'h4;
        #1 count = rdata;
        check("last count is W in lock", count == WINDOW);
        check("no err_noband", !err_noband && !lol);

        // Slip with phase_ok lost
        $display("step: slip out of lock");
        #1000;
        unlock();
        wait (lol === 1'b1);
        #0.001;
        check("lol on slip", !lock);
        wait_lock(15000.0, ok);
        check("relock after slip", ok && !lol);

        // Slow slip, one cycle in two windows, with phase_ok still high
        $display("step: slow slip with phase_ok high");
        #1000;
        saved_offset = offset;
        offset = 1.0 + 0.5 / WINDOW - step * band;
        unlock();
        phase_ok = 1'b1;
        fork
            begin wait (lol === 1'b1); #0.001 ok = 1'b1; end
            begin #(4 * WINDOW * REF_PERIOD); ok = 1'b0; end
        join_any
        disable fork;
        check("lol on a slow slip within two windows", ok && !lock);
        offset = saved_offset;
        wait_lock(15000.0, ok);
        check("relock after the slow slip", ok);

        // Acquire timeout
        $display("step: acquire timeout");
        acquire_ns = 1.0e6;
        write_reg(4'h0, 8'd0);
        wait (pump_en === 1'b1);
        wait (cal === 1'b1);
        #0.001;
        check("acquire times out back to search", !pump_en && !lock);
        acquire_ns = 300.0;
        wait_lock(15000.0, ok);
        check("lock after the timeout", ok);

        // Reference stops
        $display("step: reference stops");
        #1000;
        ref_run = 1'b0;
        unlock();
        #300;
        check("lock drops and lol rises with no reference", !lock && lol);
        ref_run = 1'b1;
        phase_ok = 1'b0;
        wait_lock(15000.0, ok);
        check("relock after the reference returns", ok);

        // Divider stops
        $display("step: divider stops");
        #1000;
        unlock();
        mode = STOPPED;
        wait (lol === 1'b1);
        #0.001;
        check("lol with the divider stopped", !lock);
        wait (err_noband === 1'b1);
        check("err_noband with the divider stopped", 1'b1);
        addr = 4'h2;
        #5000;
        check("search goes on with the divider stopped", rdata[7:4] != 4'd0);
        mode = FREE;
        wait_lock(15000.0, ok);
        check("relock after the divider runs again", ok && !err_noband);

        // Override
        $display("step: band override");
        write_reg(4'h1, 8'd15);
        write_reg(4'h0, 8'd1);
        wait_lock(15000.0, ok);
        check("lock on the override band", ok && band == 5'd15);
        addr = 4'h1;
        #1 check("override readback", rdata == 8'd15);
        write_reg(4'h0, 8'd0);
        wait_lock(15000.0, ok);
        check("lock after the override is cleared", ok && band == nearest_band());

        // No band fits
        $display("step: no band fits");
        offset = 1.25;
        unlock();
        write_reg(4'h0, 8'd0);
        wait (err_noband === 1'b1);
        check("err_noband when no band fits", !lock);
        #5000;
        check("no lock while no band fits", !lock && err_noband);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #400000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
