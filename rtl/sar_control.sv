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

    // Gate the comparator clock into the low halves of B7..B0
    logic comp_enable;

    always_latch
        if (!rst_n)   comp_enable = 1'b0;
        else if (clk) comp_enable = bit_cycle;

    assign comp_clk = ~clk & comp_enable;

    // Gate the high half of N for the first sharing
    logic top_enable;

    always_latch
        if (!rst_n)    top_enable = 1'b0;
        else if (!clk) top_enable = state == LAST_BIT;

    assign share_top = clk & top_enable;

    // Gate the low half of N for the second sharing, blocked in test mode
    logic c3_enable;

    always_latch
        if (!rst_n)   c3_enable = 1'b0;
        else if (clk) c3_enable = state == SHARE && !hold;

    assign share_c3 = ~clk & c3_enable;

endmodule
