// Converter model testbench

`timescale 1ns/1ps

module model_bench;

    localparam real PERIOD_NS = 96.15;
    localparam real SAMPLE_NS = 10.0;
    localparam real RELEASE_NS = 1005.0;

    logic  clk, pd;
    real   vin, vref, iload_ua, vout;
    real   vref_mv, vin_start, vin_end, drop_us, iload_set_ua, stop_us;
    string wave_path;
    int    wave_file;
    logic  load_step;

    sc_model dut (
        .clk      (clk),
        .pd       (pd),
        .vin      (vin),
        .vref     (vref),
        .iload_ua (iload_ua),
        .vout     (vout)
    );

    // Read the case
    initial begin
        vref_mv = 400.0;
        vin_start = 1.0;
        vin_end = 1.0;
        drop_us = -1.0;
        iload_set_ua = 0.0;
        stop_us = 84.0;
        wave_path = "model.txt";
        void'($value$plusargs("vref_mv=%f", vref_mv));
        void'($value$plusargs("vin=%f", vin_start));
        vin_end = vin_start;
        void'($value$plusargs("vin_end=%f", vin_end));
        void'($value$plusargs("drop_us=%f", drop_us));
        void'($value$plusargs("iload_ua=%f", iload_set_ua));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("wave=%s", wave_path));
        load_step = $test$plusargs("load_step");
        vref = vref_mv * 1e-3;
        vin = vin_start;
        iload_ua = load_step ? 0.0 : iload_set_ua;
        if (load_step)
            $display("model bench: Vref %.1f mV, Vin %.3f V, load step 0, 6, 9, 6 uA, %.1f us", vref_mv, vin_start, stop_us);
        else
            $display("model bench: Vref %.1f mV, Vin %.3f V, %.2f uA, %.1f us", vref_mv, vin_start, iload_set_ua, stop_us);
    end

    // Clock, rising at every period from 0
    initial begin
        clk = 1'b0;
        #0.5;
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // Release power-down after 1 us
    initial begin
        pd = 1'b1;
        #(RELEASE_NS);
        pd = 1'b0;
    end

    // Step the load 0, 6, 9, 6 uA at 39, 54 and 69 us
    initial begin
        #1;
        if (load_step) begin
            #(39000.0 - 1.0);
            iload_ua = 6.0;
            #15000.0;
            iload_ua = 9.0;
            #15000.0;
            iload_ua = 6.0;
        end
    end

    // Ramp Vin over 1 us from drop_us
    initial begin
        #1;
        if (drop_us >= 0.0) begin
            #(drop_us * 1000.0 - 1.0);
            for (int k = 1; k <= 100; k++) begin
                #10.0;
                vin = vin_start + (vin_end - vin_start) * k / 100.0;
            end
        end
    end

    // Write the waveform and stop
    initial begin
        #0.1;
        wave_file = $fopen(wave_path, "w");
        if (wave_file == 0) begin
            $display("model bench: cannot write %s", wave_path);
            $fatal(1);
        end
        $fdisplay(wave_file, "time v(vout) v(vin) iload ratio energy_in_pj energy_out_pj latency_ns");
        while ($realtime < stop_us * 1000.0) begin
            #(SAMPLE_NS - 0.1);
            $fdisplay(wave_file, "%.9e %.9e %.6e %.6e %0d %.9e %.9e %.4f", $realtime * 1e-9, vout, vin, iload_ua * 1e-6,
                      dut.controller.ratio, dut.plant.energy_in_pj, dut.plant.energy_out_pj, dut.plant.latency_ns);
            #0.1;
        end
        $fclose(wave_file);
        $display("model bench: done at %.3f us, Vout %.2f mV", $realtime * 1e-3, vout * 1e3);
        $finish;
    end

endmodule
