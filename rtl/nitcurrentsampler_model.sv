// ============================================================================
// nitcurrentsampler_model.sv  real-number model of the current sampler
// ============================================================================

`timescale 1ns / 1ps

module nitcurrentsampler_model #(
    `include "nitcurrentsampler_model_tt.svh"
) (
    input  real  i_in,
    input  real  vdd,
    input  logic clk,
    input  logic bias_en,
    input  logic sample_en,
    output real  out_p,
    output real  out_n
);

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------

    localparam real STEP_NS = 0.01;
    localparam real STEP    = STEP_NS * 1e-9;

    // side p carries J + i and feeds outn, side n carries J - i and feeds outp
    real input_p,  input_n;
    real loop_p,   loop_n;
    real gate_p,   gate_n;
    real hold_p,   hold_n;
    real copy_p,   copy_n;
    real settled_p, settled_n;
    real bias_level;

    logic track;
    logic clock_at_switch;

    // ------------------------------------------------------------------------
    // Laws of one side
    // ------------------------------------------------------------------------

    // memory device, signal current against its gate voltage
    function automatic real gate_law(input real d, input real a1, input real a2,
                                     input real a3, input real a4, input real a5);
        return d * (a1 + d * (a2 + d * (a3 + d * (a4 + d * a5))));
    endfunction

    function automatic real quadratic(input real d, input real c0, input real c1,
                                      input real c2);
        return c0 + d * (c1 + d * c2);
    endfunction

    // M2 to M5 chain and TIA curvature, as a share of the copied current
    function automatic real copy_error(input real x, input real e2, input real e3,
                                       input real e4, input real e5);
        return x * x * (e2 + x * (e3 + x * (e4 + x * e5)));
    endfunction

    // ------------------------------------------------------------------------
    // Switch timing
    // ------------------------------------------------------------------------

    // The clock driver delays the switch edges behind clk by SWITCH_DELAY.
    always @(clk) clock_at_switch <= #(SWITCH_DELAY * 1e9) clk;

    assign track = bias_en & (clock_at_switch | ~sample_en);

    // Channel charge leaves onto the hold node as the switch opens, and the
    // same charge is drawn back as it closes.
    always @(negedge track) if (bias_en) begin
        hold_p = hold_p + quadratic(hold_p - GATE_CENTER_P, PEDESTAL_P_0, PEDESTAL_P_1, PEDESTAL_P_2);
        hold_n = hold_n + quadratic(hold_n - GATE_CENTER_N, PEDESTAL_N_0, PEDESTAL_N_1, PEDESTAL_N_2);
    end

    always @(posedge track) if (bias_en) begin
        hold_p = hold_p - quadratic(hold_p - GATE_CENTER_P, PEDESTAL_P_0, PEDESTAL_P_1, PEDESTAL_P_2);
        hold_n = hold_n - quadratic(hold_n - GATE_CENTER_N, PEDESTAL_N_0, PEDESTAL_N_1, PEDESTAL_N_2);
    end

    // ------------------------------------------------------------------------
    // Initial state
    // ------------------------------------------------------------------------

    initial begin
        clock_at_switch = 1'b0;
        loop_p     = 0.0;  loop_n     = 0.0;
        gate_p     = GATE_CENTER_P;
        gate_n     = GATE_CENTER_N;
        hold_p     = GATE_CENTER_P;
        hold_n     = GATE_CENTER_N;
        settled_p  = OUTPUT_REST_P;
        settled_n  = OUTPUT_REST_N;
        bias_level = 0.0;
        out_p      = POWERDOWN_OUT_P;
        out_n      = POWERDOWN_OUT_N;
    end

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------

    always #(STEP_NS) begin : evaluate
        real d_p, d_n, switch_p, switch_n, target_p, target_n;

        // bias start-up after power-down release
        if (bias_en)
            bias_level = bias_level + (1.0 - bias_level) * STEP / BIAS_TAU;
        else
            bias_level = 0.0;

        // input node, the transducer shunt and M3 as one pole. The shunt joins
        // both input nodes, so each side takes a share of it set by the two
        // memory gm, and the pole moves with the level though gm3 does not.
        input_p = i_in + OFFSET;
        input_n = -i_in;
        d_p = gate_p - GATE_CENTER_P;
        d_n = gate_n - GATE_CENTER_N;
        loop_p = loop_p + (input_p - gate_law(d_p, GATE_LAW_P_1, GATE_LAW_P_2, GATE_LAW_P_3,
                                              GATE_LAW_P_4, GATE_LAW_P_5) - loop_p)
                          * STEP / quadratic(d_p, INPUT_TAU_P_0, INPUT_TAU_P_1, INPUT_TAU_P_2);
        loop_n = loop_n + (input_n - gate_law(d_n, GATE_LAW_N_1, GATE_LAW_N_2, GATE_LAW_N_3,
                                              GATE_LAW_N_4, GATE_LAW_N_5) - loop_n)
                          * STEP / quadratic(d_n, INPUT_TAU_N_0, INPUT_TAU_N_1, INPUT_TAU_N_2);

        // gate node and hold node through the switch
        switch_p = 0.0;
        switch_n = 0.0;
        if (track) begin
            switch_p = (gate_p - hold_p) / quadratic(d_p, SWITCH_RES_P_0, SWITCH_RES_P_1, SWITCH_RES_P_2);
            switch_n = (gate_n - hold_n) / quadratic(d_n, SWITCH_RES_N_0, SWITCH_RES_N_1, SWITCH_RES_N_2);
        end
        gate_p = gate_p + (loop_p - switch_p) * STEP
                          / quadratic(d_p, GATE_CAP_P_0, GATE_CAP_P_1, GATE_CAP_P_2);
        gate_n = gate_n + (loop_n - switch_n) * STEP
                          / quadratic(d_n, GATE_CAP_N_0, GATE_CAP_N_1, GATE_CAP_N_2);
        hold_p = hold_p + switch_p * STEP / HOLD_CAP_P;
        hold_n = hold_n + switch_n * STEP / HOLD_CAP_N;

        // M2 copies the memory law at the held voltage
        copy_p = gate_law(hold_p - GATE_CENTER_P, GATE_LAW_P_1, GATE_LAW_P_2, GATE_LAW_P_3,
                          GATE_LAW_P_4, GATE_LAW_P_5);
        copy_n = gate_law(hold_n - GATE_CENTER_N, GATE_LAW_N_1, GATE_LAW_N_2, GATE_LAW_N_3,
                          GATE_LAW_N_4, GATE_LAW_N_5);
        copy_p = copy_p + copy_error(copy_p, COPY_ERROR_P_2, COPY_ERROR_P_3, COPY_ERROR_P_4, COPY_ERROR_P_5);
        copy_n = copy_n + copy_error(copy_n, COPY_ERROR_N_2, COPY_ERROR_N_3, COPY_ERROR_N_4, COPY_ERROR_N_5);

        // replica loop and TIA as one lag, Z_T split over the two feedback resistors
        target_p = OUTPUT_REST_P - SIDE_RESISTANCE_P * copy_p + RIPPLE_P * (vdd - SUPPLY);
        target_n = OUTPUT_REST_N - SIDE_RESISTANCE_N * copy_n + RIPPLE_N * (vdd - SUPPLY);
        settled_p = settled_p + (target_p - settled_p) * STEP / OUTPUT_TAU;
        settled_n = settled_n + (target_n - settled_n) * STEP / OUTPUT_TAU;

        out_n = POWERDOWN_OUT_P + bias_level * (settled_p - POWERDOWN_OUT_P);
        out_p = POWERDOWN_OUT_N + bias_level * (settled_n - POWERDOWN_OUT_N);
    end

endmodule
