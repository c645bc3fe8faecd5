// SAR frame reference model
`timescale 1ns / 1ps

module sar_frame_model (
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

    // Cycles of the frame: S, B7 to B0, N
    localparam integer S = 0;
    localparam integer B7 = 1;
    localparam integer B0 = 8;
    localparam integer N = 9;
    localparam integer NONE = -1;

    integer     cycle = NONE;
    logic [7:0] decisions;

    function automatic logic is_bit_cycle(input integer number);
        return number >= B7 && number <= B0;
    endfunction

    // Bit under trial in a bit cycle, MSB in B7
    function automatic integer trial_bit(input integer number);
        return B0 - number;
    endfunction

    task automatic clear();
        cycle = NONE;
        decisions = '0;
        {samp, dac, hold, code, valid, dec_out} = '0;
    endtask

    // Reset clears every registered output at once, and the first rising edge after it starts S
    always @(negedge rst_n) clear();

    // End each gated phase at its own clock edge, in reset too
    // A phase pulse in progress when reset falls runs to its normal end, and none starts in reset. Before the
    // first such edge after power-up a phase is unknown.
    always @(posedge clk) begin
        comp_clk = 1'b0;
        share_c3 = 1'b0;
    end

    always @(negedge clk) share_top = 1'b0;

    // Rising edge: register the decision, then start the next cycle
    always @(posedge clk) if (rst_n === 1'b1) begin
        if (is_bit_cycle(cycle)) begin
            decisions[trial_bit(cycle)] = dec;
            dec_out = dec;
        end

        cycle = (cycle == NONE || cycle == N) ? S : cycle + 1;

        hold = test_mode;
        samp = cycle == S;
        valid = cycle == N;
        share_top = cycle == N;

        if (cycle == S) begin
            decisions = '0;
            dac = '0;
        end else if (is_bit_cycle(cycle)) begin
            dac = decisions;
            dac[trial_bit(cycle)] = 1'b1;
        end else begin
            dac = decisions;
            code = decisions;
        end
    end

    // Falling edge: fire the comparator, or share C2 with C3 unless held
    always @(negedge clk) if (rst_n === 1'b1) begin
        comp_clk = is_bit_cycle(cycle);
        share_c3 = cycle == N && !hold;
    end

endmodule
