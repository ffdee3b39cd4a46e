// dolmen_ctrl: sequencer, band search, lock detector, registers

`timescale 1ns / 1ps

module dolmen_ctrl #(
    parameter int WINDOW          = 64,    // count window W in refb cycles (8 to 128)
    parameter int BIAS_WAIT       = 300,   // refb cycles from reset to search
    parameter int SETTLE          = 32,    // refb cycles after a band change
    parameter int CLOSE_WAIT      = 4,     // refb cycles with cal low before pump_en
    parameter int ACQUIRE_TIMEOUT = 1024,  // refb cycles in acquire before a new search
    parameter int LOCK_RUN        = 64,    // phase_ok cycles needed for lock
    parameter int LOL_RUN         = 8,     // phase_ok lost cycles for loss of lock
    parameter int COARSE_SPAN     = 2,     // counts the best band may miss W by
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

    assign rdata      = 8'd0;
    assign band       = 5'd16;
    assign cal        = 1'b1;
    assign pump_en    = 1'b0;
    assign div_rstb   = 1'b0;
    assign lock       = 1'b0;
    assign lol        = 1'b0;
    assign err_noband = 1'b0;

endmodule
