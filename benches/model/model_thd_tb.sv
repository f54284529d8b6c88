// ============================================================================
// model_thd_tb.sv  coherent records of the real-number model
// ============================================================================

`timescale 1ns / 1ps

module model_thd_tb;

    // ------------------------------------------------------------------------
    // Record of the transistor THD testbench
    // ------------------------------------------------------------------------

    // +frequency, +amplitude and +count change the tone and the record
    // length, and +held writes only the late read of each hold.
    localparam real TONE_START   = 1000.0;
    localparam real RECORD_START = 1435.1;
    localparam real LATE_READ    = 23.75;
    localparam real WRITE_STEP   = 0.1;
    localparam real PI           = 3.14159265358979;

    // fixture clock: 10 ns delay, 0.2 ns edges, 24.8 ns high, 50 ns period
    localparam real CLOCK_DELAY = 10.0;
    localparam real CLOCK_EDGE  = 0.2;
    localparam real CLOCK_HIGH  = 24.8;
    localparam real PERIOD      = 50.0;

    real  amplitude;
    real  frequency;
    real  stop;
    integer count;
    real  vdd;
    real  dvdd;
    real  vclk;
    real  i_in;
    real  out_p;
    real  out_n;
    logic clk;
    logic rst_n;
    logic enable;
    logic bias_en;
    logic sample_en;
    logic ready;
    integer record;

    // ------------------------------------------------------------------------
    // Sequencer and model
    // ------------------------------------------------------------------------

    wakeup_sequencer sequencer (
        .clk         (clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .wait_cycles (4'd0),
        .bias_en     (bias_en),
        .sample_en   (sample_en),
        .ready       (ready)
    );

    nitcurrentsampler_model #(
        `include "model_parameters.svh"
    ) model (
        .i_in      (i_in),
        .vdd       (vdd),
        .clk       (clk),
        .bias_en   (bias_en),
        .sample_en (sample_en),
        .out_p     (out_p),
        .out_n     (out_n)
    );

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    function automatic real clock_level(input real t);
        real phase;
        if (t < CLOCK_DELAY)
            return 0.0;
        phase = t - CLOCK_DELAY - PERIOD * $floor((t - CLOCK_DELAY) / PERIOD);
        if (phase < CLOCK_EDGE)
            return dvdd * phase / CLOCK_EDGE;
        if (phase < CLOCK_EDGE + CLOCK_HIGH)
            return dvdd;
        if (phase < 2.0 * CLOCK_EDGE + CLOCK_HIGH)
            return dvdd * (2.0 * CLOCK_EDGE + CLOCK_HIGH - phase) / CLOCK_EDGE;
        return 0.0;
    endfunction

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("dvdd=%f", dvdd)) begin
            $display("error: give +vdd= and +dvdd=");
            $fatal(1);
        end
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 2.1875e6;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 40e-6;
        if (!$value$plusargs("count=%d", count))         count     = 64;
        stop = RECORD_START - 15.1 + 50.0 * count;
        if ($test$plusargs("held"))
            record = $fopen("model_held.txt", "w");
        else
            record = $fopen("model_thd.txt", "w");
        if (record == 0) begin
            $display("error: cannot open the record file");
            $fatal(1);
        end
        if ($test$plusargs("held"))
            $fwrite(record, "instant vdiff\n");
        else
            $fwrite(record, "time vclk vdiff\n");
        rst_n  = 1'b0;
        enable = 1'b0;
        i_in   = 0.0;
        vclk   = 0.0;
        clk    = 1'b0;
    end

    // reset released at 20.1 ns, enable at 100.1 ns, as the fixture's ramps
    initial #20.1  rst_n  = 1'b1;
    initial #100.1 enable = 1'b1;

    always #0.01 begin
        vclk = clock_level($realtime);
        clk  = (vclk > dvdd / 2.0);
        i_in = ($realtime < TONE_START) ? 0.0
             : amplitude * $sin(2.0 * PI * frequency * ($realtime - TONE_START) * 1e-9);
    end

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    initial begin
        if ($test$plusargs("held")) begin
            #(RECORD_START + LATE_READ);
            repeat (count) begin
                $fwrite(record, "%.9e %.9e\n", $realtime * 1e-9, out_p - out_n);
                #(PERIOD);
            end
        end else begin
            #(WRITE_STEP / 2.0);
            while ($realtime < stop) begin
                $fwrite(record, "%.6e %.6e %.9e\n", $realtime * 1e-9, vclk, out_p - out_n);
                #(WRITE_STEP);
            end
        end
        $fclose(record);
        $finish;
    end

endmodule
