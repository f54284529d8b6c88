// ============================================================================
// powerdown_tb.v  routed sequencer in power-down with clk running
// ============================================================================

`timescale 1ns / 1ps

module powerdown_tb;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    localparam real HALF_PERIOD = 25.0;
    localparam real RESET_TIME  = 110.0;
    localparam real DUMP_TIME   = 1000.0;
    localparam real RUN_TIME    = 11000.0;

    reg           clk         = 1'b0;
    reg           rst_n       = 1'b0;
    reg           enable      = 1'b0;
    reg  [3:0]    wait_cycles = 4'd8;
    wire          bias_en;
    wire          sample_en;
    wire          ready;
    reg  [1023:0] vcd_file;

    wakeup_sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .wait_cycles (wait_cycles),
        .bias_en     (bias_en),
        .sample_en   (sample_en),
        .ready       (ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("vcd=%s", vcd_file)) begin
            $display("powerdown_tb: give the VCD file as +vcd=PATH");
            $fatal(1);
        end
        #(RESET_TIME) rst_n = 1'b1;

        // The dump starts after the reset release, whose one edge would
        // otherwise count as activity over the short window.
        #(DUMP_TIME - RESET_TIME);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        #(RUN_TIME - DUMP_TIME);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // The power figure holds only for a sequencer that stays down, so an
    // output that leaves 0 after reset ends the run with an error.
    always @(negedge clk) begin
        if (rst_n && {bias_en, sample_en, ready} !== 3'b000) begin
            $display("powerdown_tb: outputs %b at %0t with enable low",
                     {bias_en, sample_en, ready}, $time);
            $fatal(1);
        end
    end

endmodule
