// ============================================================================
// sequencer_reset_tb.sv  wake-up sequencer outputs known under reset
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------

    localparam realtime HALF            = 25.0;
    localparam realtime ASSERT          = 1.0;
    localparam realtime OFF_EDGE        = 10.0;
    localparam int      UNKNOWN_STRETCH = 8;
    localparam int      RELEASED        = 6;

    logic       clk         = 1'b0;
    logic       rst_n       = 1'bx;
    logic       enable      = 1'bx;
    logic [3:0] wait_cycles = 4'd5;
    logic       bias_en;
    logic       sample_en;
    logic       ready;

    int         unknown_outputs;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    wakeup_sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .wait_cycles (wait_cycles),
        .bias_en     (bias_en),
        .sample_en   (sample_en),
        .ready       (ready)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------

    task automatic check_known(input string name, input logic value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %s at %0.3f ns", name, $realtime);
        end
    endtask

    task automatic sample_outputs();
        check_known("bias_en", bias_en);
        check_known("sample_en", sample_en);
        check_known("ready", ready);
    endtask

    always @(clk) sample_outputs();

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    // rst_n falls after time zero, because a level set at time zero gives
    // the flops no falling edge to act on. The first clock edge comes later.
    initial begin
        #(ASSERT);
        rst_n = 1'b0;

        // Enable unknown, then floating
        repeat (UNKNOWN_STRETCH) @(posedge clk);
        enable = 1'bz;
        repeat (UNKNOWN_STRETCH) @(posedge clk);
        #(OFF_EDGE);
        sample_outputs();

        // Release with enable low
        enable = 1'b0;
        @(negedge clk);
        #(OFF_EDGE);
        rst_n = 1'b1;
        repeat (RELEASED) @(posedge clk);
        #(OFF_EDGE);
        sample_outputs();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
