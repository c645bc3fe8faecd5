// SAR control testbench
`timescale 1ns / 1ps

module sar_control_tb;

    localparam logic [31:0] DECISION_SEED = 32'h2F6E_9A31;
    localparam integer      FRAME_CYCLES = 10;
    localparam integer      REPORTED_MISMATCHES = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_mode = 1'b0;
    logic       dec = 1'b0;

    logic       samp, comp_clk, share_top, share_c3, hold, valid, dec_out;
    logic [7:0] dac, code;
    logic       model_samp, model_comp_clk, model_share_top, model_share_c3, model_hold;
    logic       model_valid, model_dec_out;
    logic [7:0] model_dac, model_code;

    sar_control dut (.*);

    sar_frame_model model (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .dec       (dec),
        .samp      (model_samp),
        .dac       (model_dac),
        .comp_clk  (model_comp_clk),
        .share_top (model_share_top),
        .share_c3  (model_share_c3),
        .hold      (model_hold),
        .code      (model_code),
        .valid     (model_valid),
        .dec_out   (model_dec_out)
    );

    wire [22:0] outputs = {samp, dac, comp_clk, share_top, share_c3, hold, code, valid, dec_out};
    wire [22:0] expected = {model_samp, model_dac, model_comp_clk, model_share_top, model_share_c3,
                            model_hold, model_code, model_valid, model_dec_out};

    integer failures = 0;
    integer comparisons = 0;
    logic   checking = 1'b0;

    // Rising edges at 25 ns plus whole periods
    always #25 clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED_MISMATCHES) $display("FAIL at %0.1f ns: %s", $realtime, what);
        if (failures == REPORTED_MISMATCHES) $display("further failures are counted, not printed");
    endtask

    function automatic string describe(input logic [22:0] value);
        return $sformatf("samp %b dac %b comp_clk %b share_top %b share_c3 %b hold %b code %b valid %b dec_out %b",
                         value[22], value[21:14], value[13], value[12], value[11], value[10],
                         value[9:2], value[1], value[0]);
    endfunction

    // Compare every output with the model on a 1 ns grid, clear of every edge
    initial begin
        #0.5;
        forever begin
            if (checking) begin
                comparisons++;
                if (outputs !== expected)
                    fail($sformatf("cycle %0d\n  rtl   %s\n  model %s", model.cycle,
                                   describe(outputs), describe(expected)));
            end
            #1;
        end
    end

    // Count gated clock pulses to catch glitches between grid points
    integer rtl_pulses[3] = '{0, 0, 0};
    integer model_pulses[3] = '{0, 0, 0};

    always @(posedge comp_clk) rtl_pulses[0]++;
    always @(posedge share_top) rtl_pulses[1]++;
    always @(posedge share_c3) rtl_pulses[2]++;
    always @(posedge model_comp_clk) model_pulses[0]++;
    always @(posedge model_share_top) model_pulses[1]++;
    always @(posedge model_share_c3) model_pulses[2]++;

    always @(negedge clk or posedge clk) if (checking) begin
        #24;
        if (rtl_pulses[0] != model_pulses[0] || rtl_pulses[1] != model_pulses[1]
                || rtl_pulses[2] != model_pulses[2])
            fail($sformatf("gated clock pulses comp_clk %0d share_top %0d share_c3 %0d, model %0d %0d %0d",
                           rtl_pulses[0], rtl_pulses[1], rtl_pulses[2],
                           model_pulses[0], model_pulses[1], model_pulses[2]));
    end

    // Check that every gated pulse starts at its clock edge and lasts a whole half period
    localparam realtime HALF_PERIOD = 25.0;
    string   phase_names[3] = '{"comp_clk", "share_top", "share_c3"};
    logic    clock_levels[3] = '{1'b0, 1'b1, 1'b0};
    realtime pulse_starts[3];
    integer  runt_pulses = 0;
    integer  finished_in_reset[3] = '{0, 0, 0};

    task automatic pulse_started(input integer phase);
        pulse_starts[phase] = $realtime;
        if (!checking) return;
        if (clk !== clock_levels[phase])
            fail($sformatf("%s rose with clk at %b", phase_names[phase], clk));
        if (rst_n !== 1'b1) fail($sformatf("%s started a pulse in reset", phase_names[phase]));
    endtask

    task automatic pulse_ended(input integer phase);
        realtime width;
        if (!checking) return;
        width = $realtime - pulse_starts[phase];
        if (width < HALF_PERIOD - 0.001 || width > HALF_PERIOD + 0.001) begin
            runt_pulses++;
            fail($sformatf("%s pulse of %0.3f ns", phase_names[phase], width));
        end
        if (rst_n === 1'b0) finished_in_reset[phase]++;
    endtask

    always @(posedge comp_clk) pulse_started(0);
    always @(posedge share_top) pulse_started(1);
    always @(posedge share_c3) pulse_started(2);
    always @(negedge comp_clk) pulse_ended(0);
    always @(negedge share_top) pulse_ended(1);
    always @(negedge share_c3) pulse_ended(2);

    // Draw decisions from a fixed-seed xorshift generator
    logic [31:0] generator = DECISION_SEED;
    logic        ideal_comparator = 1'b0;
    real         level = 0.0;

    function automatic logic draw();
        generator ^= generator << 13;
        generator ^= generator >> 17;
        generator ^= generator << 5;
        return generator[31];
    endfunction

    // Decide like the comparator in the low half, and move dec again in the high half in random mode
    always @(negedge clk) begin
        #3;
        if (ideal_comparator) dec = level >= dac;
        else                  dec = draw();
    end

    always @(posedge clk) begin
        #10;
        if (!ideal_comparator) dec = draw();
    end

    // Coverage of the run
    integer frames[2] = '{0, 0};
    integer shared_frames = 0;
    integer mode_changes = 0;
    integer frame_resets = 0;

    always @(negedge clk) if (checking && valid) frames[hold]++;
    always @(posedge share_c3) if (checking) shared_frames++;

    // Wait for a given cycle of the frame, then for its high or low half
    // Read the model's cycle 1 ns after the edge, because at the edge itself it races the model.
    task automatic wait_for(input integer cycle, input logic low_half);
        do begin
            @(posedge clk);
            #1;
        end while (model.cycle != cycle);
        if (low_half) @(negedge clk);
    endtask

    task automatic run_frames(input integer count);
        repeat (count * FRAME_CYCLES) @(posedge clk);
    endtask

    task automatic set_mode(input logic mode);
        if (test_mode !== mode) mode_changes++;
        test_mode = mode;
    endtask

    // Convert a level with the ideal comparator and check the code
    task automatic convert(input real value);
        logic [7:0] ideal;
        ideal = value < 0.0 ? 8'd0 : value >= 255.0 ? 8'd255 : 8'($rtoi(value));
        level = value;
        wait_for(FRAME_CYCLES - 1, 1'b1);
        wait_for(FRAME_CYCLES - 1, 1'b0);
        #5;
        if (code !== ideal) fail($sformatf("code %0d for level %0.2f, expected %0d", code, value, ideal));
    endtask

    real levels[8] = '{0.0, 255.9, 127.5, 128.0, 37.3, 200.8, 1.0, 254.2};

    initial begin
        // Reset with the clock running and test mode asserted
        // The gates' latches have no reset, so compare from the end of the first clock period in reset.
        #2;
        test_mode = 1'b1;
        rst_n = 1'b0;
        @(posedge clk);
        @(negedge clk);
        #1 checking = 1'b1;
        run_frames(1);

        // Release in a low half and convert in noise-shaping mode
        $display("noise-shaping mode with random decisions");
        set_mode(1'b0);
        @(negedge clk);
        #5 rst_n = 1'b1;
        run_frames(60);

        // Enter test mode at the frame boundary
        $display("test mode with random decisions");
        wait_for(FRAME_CYCLES - 1, 1'b1);
        #5 set_mode(1'b1);
        run_frames(60);

        // Change the mode in every half cycle of the frame, both ways
        $display("mode changes in every half cycle");
        for (int pass = 0; pass < 2; pass++) begin
            for (int position = 0; position < 2 * FRAME_CYCLES; position++) begin
                wait_for(position / 2, position % 2);
                #5 set_mode(!test_mode);
                run_frames(2);
            end
            run_frames(1);
            #5 set_mode(!test_mode);
            run_frames(1);
        end

        // Reset in every half cycle of the frame, for a varied time
        $display("reset in every half cycle");
        for (int position = 0; position < 2 * FRAME_CYCLES; position++) begin
            wait_for(position / 2, position % 2);
            #7 rst_n = 1'b0;
            frame_resets++;
            if (position % 3 == 0) set_mode(!test_mode);
            #(10 + 25 * (position % 5)) rst_n = 1'b1;
            run_frames(2);
        end

        // Convert known levels with an ideal comparator in both modes
        $display("known levels with an ideal comparator");
        ideal_comparator = 1'b1;
        for (int mode = 0; mode < 2; mode++) begin
            wait_for(FRAME_CYCLES - 1, 1'b1);
            #5 set_mode(mode);
            foreach (levels[i]) convert(levels[i]);
        end

        checking = 1'b0;

        // Check that the run covered what it set out to
        if (comparisons < 1000) fail($sformatf("only %0d comparisons", comparisons));
        if (frames[0] < 50 || frames[1] < 50)
            fail($sformatf("only %0d noise-shaping and %0d test-mode frames", frames[0], frames[1]));
        if (shared_frames < 50) fail($sformatf("share_c3 pulsed in only %0d frames", shared_frames));
        if (mode_changes < 40) fail($sformatf("only %0d mode changes", mode_changes));
        foreach (finished_in_reset[i])
            if (finished_in_reset[i] < 1) fail($sformatf("no %s pulse was in progress at a reset", phase_names[i]));

        $display("compared the outputs %0d times over %0d noise-shaping and %0d test-mode frames",
                 comparisons, frames[0], frames[1]);
        $display("%0d mode changes, %0d resets in a frame", mode_changes, frame_resets);
        $display("pulses finished in reset: comp_clk %0d, share_top %0d, share_c3 %0d",
                 finished_in_reset[0], finished_in_reset[1], finished_in_reset[2]);
        $display("runt pulses = %0d", runt_pulses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
