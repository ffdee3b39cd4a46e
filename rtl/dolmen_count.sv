// dolmen_count: fdiv counter and reference watchdog

`timescale 1ns / 1ps

module dolmen_count #(
    parameter int WIDTH    = 10,
    parameter int WATCHDOG = 16
) (
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    input  logic             rst_n,
    input  logic             fdiv,
    output logic [WIDTH-1:0] count,
    output logic             ref_missing,
    output logic             ref_lost
);

    function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    // fdiv edges, Gray-coded in fdiv's own domain
    logic [WIDTH-1:0] gray_fdiv;

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) gray_fdiv <= '0;
        else        gray_fdiv <= to_gray(from_gray(gray_fdiv) + 1'b1);

    // Sample on the falling refb edge. In lock fdiv rises with refb, half a cycle away from
    // this edge, so the sample is exact; out of lock one Gray bit may resolve either way and
    // the second falling-edge stage gives it a whole cycle to settle.
    logic [WIDTH-1:0] gray_sample, gray_hold;

    always_ff @(negedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            gray_sample <= '0;
            gray_hold   <= '0;
        end else begin
            gray_sample <= gray_fdiv;
            gray_hold   <= gray_sample;
        end

    assign count = from_gray(gray_hold);

    // refb toggle for the watchdog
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

endmodule
