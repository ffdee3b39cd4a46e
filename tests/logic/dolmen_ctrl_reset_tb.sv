// dolmen_ctrl reset test

`timescale 1ns / 1ps

module dolmen_ctrl_reset_tb;

    logic       clk_ref = 1'b0, rst_n, fdiv = 1'b0, phase_ok = 1'b0;
    logic       sel = 1'b0, we = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h0, rdata;
    logic [4:0] band;
    logic       cal, pump_en, div_rstb, lock, lol, err_noband;

    dolmen_ctrl dut (.*);

    always #2 clk_ref = ~clk_ref;

    int unknown = 0;

    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int bits = 0;
        for (int i = 0; i < width; i++) if ($isunknown(value[i])) bits++;
        return bits;
    endfunction

    // Count unknown bits of every output, rdata at each address
    task automatic sweep(input string when);
        int found = 0;
        found += unknown_bits(16'(band), 5);
        found += unknown_bits(16'(cal), 1);
        found += unknown_bits(16'(pump_en), 1);
        found += unknown_bits(16'(div_rstb), 1);
        found += unknown_bits(16'(lock), 1);
        found += unknown_bits(16'(lol), 1);
        found += unknown_bits(16'(err_noband), 1);
        for (int where = 0; where < 16; where++) begin
            addr = where[3:0];
            #0.1;
            found += unknown_bits(16'(rdata), 8);
        end
        $display("%s: %0d unknown output bits", when, found);
        unknown += found;
    endtask

    initial begin
        $display("step: reset asserted with fdiv still");
        #1 rst_n = 1'b0;
        #20 sweep("in reset");

        $display("step: reset released");
        rst_n = 1'b1;
        #40 sweep("after reset");

        $display("x_outputs = %0d", unknown);
        $finish;
    end

endmodule
