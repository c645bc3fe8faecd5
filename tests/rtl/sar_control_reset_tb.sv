// SAR control reset test
`timescale 1ns / 1ps

module sar_control_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       test_mode;
    logic       dec;
    logic       samp, comp_clk, share_top, share_c3, hold, valid, dec_out;
    logic [7:0] dac, code;
    logic       running = 1'b0;

    integer unknown_outputs = 0;
    integer checks = 0;

    sar_control dut (.*);

    always #25 if (running) clk = ~clk;

    // Note where each clock gate's latch has been open in reset
    // The latches have no reset, so a gated phase may stay unknown until its latch has been open once with
    // reset low: clk high for comp_clk and share_c3, clk low for share_top.
    logic [2:0] gate_loaded = '0;

    always @(posedge clk) if (rst_n === 1'b0 && clk === 1'b1) {gate_loaded[2], gate_loaded[0]} = 2'b11;
    always @(negedge clk) if (rst_n === 1'b0 && clk === 1'b0) gate_loaded[1] = 1'b1;

    // Count every output bit that is x or z
    task automatic sample(input string where);
        logic [22:0] outputs;
        logic [22:0] counted;
        integer      count;
        outputs = {samp, dac, comp_clk, share_top, share_c3, hold, code, valid, dec_out};
        counted = {9'h1ff, gate_loaded, 11'h7ff};
        count = 0;
        foreach (outputs[i]) if (counted[i] && outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        if (count > 0) $display("FAIL at %0.1f ns: %0d unknown outputs %s", $realtime, count, where);
        unknown_outputs += count;
        checks++;
    endtask

    initial begin
        // Assert reset with every other input unknown
        rst_n = 1'b0;
        #1 sample("in reset before any clock");
        clk = 1'b0;
        #1 sample("in reset, clock low");
        clk = 1'b1;
        #1 sample("in reset, clock high");

        // Run the clock in reset with unknown decision and mode
        clk = 1'b0;
        running = 1'b1;
        repeat (4) begin
            @(posedge clk) #12.5 sample("in reset, high half");
            #25 sample("in reset, low half");
        end

        // Release reset in a low half and convert with known inputs
        test_mode = 1'b0;
        dec = 1'b0;
        @(negedge clk) #5 rst_n = 1'b1;
        repeat (30) begin
            @(posedge clk) #12.5 sample("running, high half");
            dec = ~dec;
            #25 sample("running, low half");
        end

        // Reset again in a bit cycle with the decision unknown
        dec = 1'bx;
        #7 rst_n = 1'b0;
        #1 sample("after reset in a frame");
        repeat (3) begin
            @(posedge clk) #12.5 sample("in second reset, high half");
            #25 sample("in second reset, low half");
        end

        $display("sampled the outputs %0d times", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
