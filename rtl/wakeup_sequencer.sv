// ============================================================================
// wakeup_sequencer.sv  bias, sample and ready sequencing with clock gating
// ============================================================================

`timescale 1ns / 1ps

module wakeup_sequencer #(
    parameter int MIN_WAIT = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [3:0] wait_cycles,
    output logic       bias_en,
    output logic       sample_en,
    output logic       ready
);

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------

    localparam int                     LONGEST     = (MIN_WAIT > 15) ? MIN_WAIT : 15;
    localparam int                     COUNT_WIDTH = $clog2(LONGEST + 1);
    localparam logic [COUNT_WIDTH-1:0] MIN_COUNT   = COUNT_WIDTH'(MIN_WAIT);

    logic                   gated_clock;
    logic                   gate_enable;
    logic                   sync_clear_n;
    logic                   enable_meta;
    logic                   enable_sync;
    logic                   enable_settled;
    logic                   bias_state;
    logic                   sample_state;
    logic                   ready_arm;
    logic                   ready_state;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] next_count;
    logic [COUNT_WIDTH-1:0] requested;
    logic [COUNT_WIDTH-1:0] target;
    logic                   output_mask;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // The raw enable must reach the gate latch, since nothing else can start
    // the clock. It decides the gate only while the state is idle, so a runt
    // pulse from a late change can at worst set enable_meta or bias_state, and
    // any state bit left set holds the gate open until power-down clears it.
    assign gate_enable = enable | bias_state | sample_state | ready_arm
                       | ready_state | (|count);

    sg13g2_lgcp_1 clock_gate (
        .GATE (gate_enable),
        .CLK  (clk),
        .GCLK (gated_clock)
    );

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------

    // Clear both stages while enable is low, so a restart after a stopped
    // clock sees at least two low cycles, enough to drop ready and sample.
    assign sync_clear_n = rst_n & enable;

    always_ff @(posedge gated_clock or negedge sync_clear_n) begin
        if (!sync_clear_n) begin
            enable_meta    <= 1'b0;
            enable_sync    <= 1'b0;
            enable_settled <= 1'b0;
        end else begin
            enable_meta    <= 1'b1;
            enable_sync    <= enable_meta;
            enable_settled <= enable_sync;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    assign requested  = COUNT_WIDTH'(wait_cycles);
    assign target     = (requested > MIN_COUNT) ? requested : MIN_COUNT;
    assign next_count = count + 1'b1;

    // rst_n needs no synchroniser, since after reset only enable_meta can
    // see D differ from Q. The count waits for the open mask, because a
    // restart after a stopped clock can leave bias_state set through both
    // clearing edges, and the wait must still run in full from bias_en.
    always_ff @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            bias_state   <= 1'b0;
            sample_state <= 1'b0;
            ready_arm    <= 1'b0;
            ready_state  <= 1'b0;
            count        <= '0;
        end else if (enable_sync) begin
            bias_state   <= 1'b1;
            sample_state <= sample_state | (bias_state & enable_settled & (next_count >= target));
            ready_arm    <= sample_state;
            ready_state  <= ready_arm;
            if (bias_state && enable_settled && !sample_state)
                count <= next_count;
        end else begin
            bias_state   <= bias_state & sample_state;
            sample_state <= sample_state & ready_state;
            ready_arm    <= 1'b0;
            ready_state  <= 1'b0;
            count        <= '0;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // The raw enable drops the outputs even when clk has stopped. State left
    // over from a stopped clock is cleared on the two restart edges that see
    // enable_sync low, and bias_state can still fall on the edge where
    // enable_sync rises, so the mask opens one stage later to avoid a runt.
    assign output_mask = enable & enable_settled;

    assign bias_en   = bias_state   & output_mask;
    assign sample_en = sample_state & output_mask;
    assign ready     = ready_state  & output_mask;

endmodule
