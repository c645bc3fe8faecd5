// SAR control
`timescale 1ns / 1ps

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       dec,
    output logic       samp,
    output logic [7:0] dac,
    output logic       comp_clk,
    output logic       share_top,
    output logic       share_c3,
    output logic       hold,
    output logic [7:0] code,
    output logic       valid,
    output logic       dec_out
);

    // Frame states, S = 0, B7..B0 = 1..8, N = 9
    localparam logic [3:0] SAMPLE    = 4'd0;
    localparam logic [3:0] FIRST_BIT = 4'd1;
    localparam logic [3:0] LAST_BIT  = 4'd8;
    localparam logic [3:0] SHARE     = 4'd9;
    localparam logic [3:0] IDLE      = 4'd15;

    logic [3:0] state;
    logic [3:0] next_state;
    logic       bit_cycle;
    logic [7:0] decided;

    // Advance the frame. Reset parks the counter in IDLE rather than N, so
    // that no sharing phase or strobe fires while reset is held, and the first
    // rising edge after release starts S.
    assign next_state = (state == SHARE || state == IDLE) ? SAMPLE : state + 4'd1;
    assign bit_cycle  = state >= FIRST_BIT && state <= LAST_BIT;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) state <= IDLE;
        else        state <= next_state;

    // Put the decision into the bit under trial
    always_comb begin
        decided = dac;
        if (bit_cycle) decided[LAST_BIT - state] = dec;
    end

    // Successive approximation register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                    dac <= '0;
        else if (state == SAMPLE)      dac <= 8'b1000_0000;
        else if (state == LAST_BIT)    dac <= decided;
        else if (bit_cycle)            dac <= decided | (8'b1000_0000 >> state);
        else if (next_state == SAMPLE) dac <= '0;

    // Register code, strobe and decisions
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            samp    <= 1'b0;
            code    <= '0;
            valid   <= 1'b0;
            dec_out <= 1'b0;
            hold    <= 1'b0;
        end else begin
            samp  <= next_state == SAMPLE;
            valid <= next_state == SHARE;
            hold  <= test_mode;
            if (state == LAST_BIT) code <= decided;
            if (bit_cycle) dec_out <= dec;
        end

    // Gate the three phases with the kit's integrated clock gate
    // Each gate's latch and AND share one clock pin, so no skew between them can cut or stretch a pulse. The
    // latch has no reset, so a pulse in progress when rst_n falls runs to its normal end.
    logic clk_inverted;
    logic comp_enable;
    logic top_enable;
    logic c3_enable;

    assign clk_inverted = ~clk;

    // Fire the comparator in the low halves of B7..B0
    assign comp_enable = bit_cycle;

    sky130_fd_sc_hd__dlclkp_1 comp_gate (.CLK(clk_inverted), .GATE(comp_enable), .GCLK(comp_clk));

    // Share the top plates in the high half of N
    assign top_enable = state == LAST_BIT;

    sky130_fd_sc_hd__dlclkp_1 top_gate (.CLK(clk), .GATE(top_enable), .GCLK(share_top));

    // Share C2 with C3 in the low half of N, blocked in test mode
    assign c3_enable = state == SHARE && !hold;

    sky130_fd_sc_hd__dlclkp_1 c3_gate (.CLK(clk_inverted), .GATE(c3_enable), .GCLK(share_c3));

endmodule
