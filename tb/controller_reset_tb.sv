// Controller reset test

`timescale 1ns/1ps

module controller_reset_tb;

    localparam real QUARTER_NS = 96.15;
    localparam int  HELD_CYCLES = 4;
    localparam int  RUN_CYCLES = 400;

    logic       clk, pd, cmp, chk;
    logic       phi, run, check, tapsel, active, disch;
    logic [8:0] en1, en2;

    controller controller (
        .clk, .pd, .cmp, .chk,
        .phi, .run, .check, .tapsel, .active, .disch, .en1, .en2
    );

    // Every output bit by name, PHI first
    wire [23:0] outputs = {phi, run, check, tapsel, active, disch, en1, en2};
    string names [24];
    logic  seen_unknown [24];
    int    samples, unknown_outputs;

    initial begin
        names[23] = "phi";    names[22] = "run";    names[21] = "check";
        names[20] = "tapsel"; names[19] = "active"; names[18] = "disch";
        for (int i = 0; i < 9; i++) begin
            names[9 + i] = $sformatf("en1[%0d]", i);
            names[i]     = $sformatf("en2[%0d]", i);
        end
        foreach (seen_unknown[i]) seen_unknown[i] = 1'b0;
    end

    // Record every output bit that is X or Z when sampled
    task automatic sample(input string when);
        samples++;
        for (int i = 0; i < 24; i++)
            if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("unknown  %s = %b at %0.1f ns, %s", names[i], outputs[i], $realtime, when);
            end
    endtask

    initial begin
        clk = 1'b0;
        pd  = 1'bx;
        cmp = 1'bx;
        chk = 1'bx;
        samples = 0;

        // Assert PD with every register and input unknown
        #(QUARTER_NS / 4);
        $display("reset: PD asserted at %0.1f ns with unknown registers and inputs", $realtime);
        pd = 1'b1;
        #1 sample("PD asserted, before any clock edge");

        // Clock while PD is held, inputs still unknown
        repeat (HELD_CYCLES) begin
            #(QUARTER_NS / 2) clk = 1'b1;
            #1 sample("PD held, after a rising edge");
            #(QUARTER_NS / 2 - 1) clk = 1'b0;
            sample("PD held, after a falling edge");
        end

        // Release with known inputs and check every quarter, CMP high so the stage starts and runs
        cmp = 1'b1;
        chk = 1'b0;
        #(QUARTER_NS / 4) pd = 1'b0;
        $display("reset: PD released at %0.1f ns, checking %0d quarters", $realtime, RUN_CYCLES);
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            #(QUARTER_NS / 4) clk = 1'b1;
            #1 sample("after release, after a rising edge");
            #(QUARTER_NS / 2 - 1) clk = 1'b0;
            sample("after release, mid-quarter");

            // Give CMP a known pattern of bursts and CHK a passing tap after the first checks
            if (cycle == 150) chk = 1'b1;
            if (cycle >= 120) cmp = (cycle % 7) < 3;
            #(QUARTER_NS / 4);
        end

        unknown_outputs = 0;
        foreach (seen_unknown[i]) unknown_outputs += seen_unknown[i];
        $display("reset: %0d samples of 24 outputs, state %s, ratio %s at the end",
                 samples, controller.state.name(), controller.ratio.name());
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
