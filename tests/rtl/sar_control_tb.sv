// SAR control testbench
`timescale 1ns / 1ps

module sar_control_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_mode = 1'b0;
    logic       dec = 1'b0;
    logic       samp, comp_clk, share_top, share_c3, hold, valid, dec_out;
    logic [7:0] dac, code;

    integer failures = 0;
    integer frames = 0;
    integer comp_pulses = 0;
    integer top_pulses = 0;
    integer c3_pulses = 0;
    real    level = 0.0;
    logic   last_decision = 1'b0;
    logic   [7:0] last_code = 8'd0;
    logic   watching = 1'b0;
    logic   next_mode = 1'b0;

    sar_control dut (.*);

    always #25 clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // Reduce with XOR to find x or z, because Icarus 13 takes $isunknown of a
    // concatenation as true inside an if condition.
    function automatic logic unknown(input logic [22:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    // Compare like an ideal comparator in the low half
    always @(posedge comp_clk) #2 dec = level >= dac;

    // Change the mode in the low half of N, clear of every edge that samples it
    always @(negedge clk) if (valid) test_mode = next_mode;

    // Count gated clock pulses
    always @(posedge comp_clk) comp_pulses++;
    always @(posedge share_top) top_pulses++;
    always @(posedge share_c3) c3_pulses++;

    // Flag unknown outputs once reset is applied
    always @(clk or samp or dac or comp_clk or share_top or share_c3 or hold or code or valid or dec_out)
        if (watching && unknown({samp, dac, comp_clk, share_top, share_c3, hold, code, valid, dec_out}))
            fail($sformatf("unknown output %b", {samp, dac, comp_clk, share_top, share_c3, hold, code, valid, dec_out}));

    // Check one cycle in its high and low halves
    task automatic check_cycle(input integer cycle, input logic test, input logic [7:0] expected_dac);
        logic bit_cycle, last;
        bit_cycle = cycle >= 1 && cycle <= 8;
        last = cycle == 9;
        #12.5;
        if (samp !== (cycle == 0)) fail($sformatf("samp %b in cycle %0d", samp, cycle));
        if (comp_clk !== 1'b0) fail($sformatf("comp_clk high in high half of cycle %0d", cycle));
        if (share_top !== last) fail($sformatf("share_top %b in high half of cycle %0d", share_top, cycle));
        if (share_c3 !== 1'b0) fail($sformatf("share_c3 high in high half of cycle %0d", cycle));
        if (valid !== last) fail($sformatf("valid %b in cycle %0d", valid, cycle));
        if (hold !== test) fail($sformatf("hold %b in cycle %0d", hold, cycle));
        if (unknown({samp, dac, comp_clk, share_top, share_c3, hold, code, valid, dec_out}))
            fail($sformatf("unknown output in cycle %0d", cycle));
        if (cycle < 9 && code !== last_code) fail($sformatf("code changed in cycle %0d", cycle));
        if (dec_out !== last_decision) fail($sformatf("dec_out %b in cycle %0d", dec_out, cycle));
        if (bit_cycle && dac !== expected_dac)
            fail($sformatf("dac %b, expected %b in cycle %0d", dac, expected_dac, cycle));
        #25;
        if (comp_clk !== bit_cycle) fail($sformatf("comp_clk %b in low half of cycle %0d", comp_clk, cycle));
        if (share_top !== 1'b0) fail($sformatf("share_top high in low half of cycle %0d", cycle));
        if (share_c3 !== (last && !test)) fail($sformatf("share_c3 %b in low half of cycle %0d", share_c3, cycle));
        if (samp !== (cycle == 0)) fail($sformatf("samp %b in low half of cycle %0d", samp, cycle));
        if (valid !== last) fail($sformatf("valid %b in low half of cycle %0d", valid, cycle));
        #12.5;
    endtask

    // Convert one sample and check the frame
    task automatic convert(input real value, input logic test, input logic next_test);
        logic [7:0] trial, expected;
        logic       decision;
        integer     cycle;
        level = value;
        next_mode = next_test;
        expected = value < 0.0 ? 8'd0 : value >= 255.0 ? 8'd255 : 8'($rtoi(value));
        comp_pulses = 0;
        top_pulses = 0;
        c3_pulses = 0;
        trial = 8'b1000_0000;
        for (cycle = 0; cycle < 10; cycle++) begin
            check_cycle(cycle, test, trial);
            if (cycle >= 1 && cycle <= 8) begin
                decision = value >= trial;
                last_decision = decision;
                trial[8 - cycle] = decision;
                if (cycle < 8) trial[7 - cycle] = 1'b1;
            end
        end
        if (code !== expected) fail($sformatf("code %0d, expected %0d for %f", code, expected, value));
        if (comp_pulses != 8) fail($sformatf("%0d comp_clk pulses", comp_pulses));
        if (top_pulses != 1) fail($sformatf("%0d share_top pulses", top_pulses));
        if (c3_pulses != (test ? 0 : 1)) fail($sformatf("%0d share_c3 pulses", c3_pulses));
        last_code = expected;
        $display("%s mode, input %6.2f LSB, code %3d", test ? "test" : "noise-shaping", value, code);
        frames++;
    endtask

    real inputs[8] = '{0.0, 255.9, 127.5, 128.0, 37.3, 200.8, 1.0, 254.2};

    initial begin
        // Hold reset over a few clocks
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        if (unknown({samp, dac, comp_clk, share_top, share_c3, hold, code, valid, dec_out}))
            fail("unknown output in reset");
        if ({samp, dac, comp_clk, share_top, share_c3, hold, code, valid, dec_out} !== '0)
            fail("output not zero in reset");
        repeat (3) @(posedge clk);

        // Release reset in a low half
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);

        // Convert in noise-shaping mode, then in test mode
        foreach (inputs[i]) convert(inputs[i], 1'b0, i == 7);
        foreach (inputs[i]) convert(inputs[i], 1'b1, i != 7);
        convert(99.0, 1'b0, 1'b0);

        // Reset in the middle of a frame
        #130;
        rst_n = 1'b0;
        #1;
        if ({samp, dac, comp_clk, share_top, share_c3, hold, code, valid, dec_out} !== '0)
            fail("output not zero after reset in a frame");
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        last_decision = 1'b0;
        last_code = 8'd0;
        @(posedge clk);
        convert(12.0, 1'b0, 1'b0);

        $display("converted %0d frames", frames);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
