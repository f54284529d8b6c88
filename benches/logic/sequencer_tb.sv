// ============================================================================
// sequencer_tb.sv  self-checking testbench of the wake-up sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------------
    // Declarations
    // ------------------------------------------------------------------------

    localparam realtime PERIOD       = 50.0;
    localparam realtime HALF         = PERIOD / 2.0;
    localparam realtime LATE_READ    = 23.75;
    localparam realtime ASSERT       = 1.0;
    localparam realtime OFF_EDGE     = 10.0;
    localparam realtime STOPPED      = 100.0;
    localparam int      MIN_WAIT     = 6;
    localparam int      GATE_SETTLE  = 4;
    localparam int      GATE_WINDOW  = 8;
    localparam int      STRETCH      = 10;
    localparam int      LONG_STRETCH = 100;
    localparam int      RESTART_WAIT = 10;
    localparam int      CYCLE_LIMIT  = 2000;
    localparam real     FULL_SCALE   = 40e-6;

    localparam int DURING_WAIT  = 0;
    localparam int AFTER_SAMPLE = 1;
    localparam int AFTER_READY  = 2;

    localparam int ENABLE_FIRST      = 0;
    localparam int ENABLE_FIRST_HIGH = 1;
    localparam int TOGETHER          = 2;
    localparam int CLOCK_FIRST       = 3;

    logic       clk         = 1'b0;
    logic       clock_run   = 1'b1;
    logic       rst_n       = 1'bx;
    logic       enable      = 1'bx;
    logic [3:0] wait_cycles = 4'd0;
    logic       bias_en;
    logic       sample_en;
    logic       ready;
    logic [2:0] outputs;
    logic [3:0] preceding;
    real        i_in        = 20e-6;
    real        vdd         = 1.2;
    real        out_p;
    real        out_n;

    int         failures;
    int         cycle;
    int         gated_edges;
    realtime    clock_edge_time;
    realtime    enable_fall_time;
    int         rise_cycle [3];
    int         rise_count [3];
    realtime    rise_time  [3];
    realtime    fall_time  [3];
    bit         high       [3];

    real        read_value [$];
    realtime    read_time  [$];
    real        final_value;
    bit         final_seen;

    assign outputs   = {ready, sample_en, bias_en};
    assign preceding = {outputs, 1'b1};

    // ------------------------------------------------------------------------
    // Sequencer and macro model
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

    nitcurrentsampler_model dut_model (
        .i_in      (i_in),
        .vdd       (vdd),
        .clk       (clk),
        .bias_en   (bias_en),
        .sample_en (sample_en),
        .out_p     (out_p),
        .out_n     (out_n)
    );

    // ------------------------------------------------------------------------
    // Clock and cycle limit
    // ------------------------------------------------------------------------

    // The clock toggles on a fixed grid of half periods, so a stopped clock
    // resumes in phase and a restart can put enable on a clock edge.
    always #(HALF) if (clock_run) clk = ~clk;

    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $fatal(1, "time-out after %0d cycles", CYCLE_LIMIT);
    end

    // ------------------------------------------------------------------------
    // Names
    // ------------------------------------------------------------------------

    function automatic string output_name(input int i);
        case (i)
            0:       return "bias_en";
            1:       return "sample_en";
            default: return "ready";
        endcase
    endfunction

    function automatic string state_name(input int state);
        case (state)
            DURING_WAIT:  return "during_wait";
            AFTER_SAMPLE: return "after_sample";
            default:      return "after_ready";
        endcase
    endfunction

    function automatic string resume_name(input int mode);
        case (mode)
            ENABLE_FIRST:      return "enable_first";
            ENABLE_FIRST_HIGH: return "enable_first_high";
            TOGETHER:          return "together";
            default:           return "clock_first";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    task automatic fail(input string name);
        failures++;
        $display("FAIL %s at %0.3f ns", name, $realtime);
    endtask

    always @(posedge clk) begin
        cycle++;
        clock_edge_time = $realtime;
    end

    always @(posedge dut.gated_clock) gated_edges++;

    always @(clk)
        if (rst_n && $isunknown(outputs))
            fail("output_unknown");

    // A zero-width pulse that the simulator propagates still wakes both
    // processes below in turn, so it counts as a runt as well.
    for (genvar i = 0; i < 3; i++) begin : watch
        always @(posedge outputs[i]) begin
            high[i]       = 1'b1;
            rise_cycle[i] = cycle;
            rise_time[i]  = $realtime;
            rise_count[i]++;
            if ($realtime != clock_edge_time)
                fail({output_name(i), "_rise_off_clock_edge"});
            if (enable !== 1'b1)
                fail({output_name(i), "_rise_while_disabled"});
            if (preceding[i] !== 1'b1)
                fail({output_name(i), "_out_of_order"});
        end

        always @(negedge outputs[i]) begin
            if (high[i]) begin
                high[i]      = 1'b0;
                fall_time[i] = $realtime;
                if (enable !== 1'b0)
                    fail({output_name(i), "_fall_while_enabled"});
                if ($realtime - rise_time[i] < PERIOD)
                    fail({output_name(i), "_runt"});
            end
        end
    end

    always @(negedge clk) begin
        #(LATE_READ);
        if (ready === 1'b1) begin
            read_value.push_back(out_p - out_n);
            read_time.push_back($realtime);
        end
    end

    // ------------------------------------------------------------------------
    // Tasks
    // ------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic clear_counts();
        for (int i = 0; i < 3; i++)
            rise_count[i] = 0;
    endtask

    task automatic check_count(input string name, input int seen, input int expected);
        if (seen != expected)
            fail($sformatf("%s_%0d_cycles_expected_%0d", name, seen, expected));
    endtask

    task automatic raise_enable(output int start);
        @(negedge clk);
        #(OFF_EDGE);
        enable = 1'b1;
        start  = cycle;
    endtask

    task automatic await_ready(input int limit, output bit seen);
        for (int n = 0; n < limit && ready !== 1'b1; n++)
            @(posedge clk);
        #(1);
        seen = (ready === 1'b1);
        if (!seen)
            fail("ready_missing");
    endtask

    // Fresh starts open the gate on the first edge after enable, so bias_en
    // counts from enable. A restart counts its wait from bias_en alone.
    task automatic check_sequence(input string name, input int start, input int target,
                                  input bit fresh);
        for (int i = 0; i < 3; i++)
            check_count({name, "_", output_name(i), "_rises"}, rise_count[i], 1);
        if (fresh)
            check_count({name, "_bias_en_delay"}, rise_cycle[0] - start, 3);
        check_count({name, "_sample_en_wait"}, rise_cycle[1] - rise_cycle[0], target);
        check_count({name, "_ready_delay"}, rise_cycle[2] - rise_cycle[1], 2);
    endtask

    task automatic drop_enable(input string name);
        logic [2:0] earlier;
        earlier          = outputs;
        enable           = 1'b0;
        enable_fall_time = $realtime;
        #(1);
        for (int i = 0; i < 3; i++) begin
            if (outputs[i] !== 1'b0)
                fail({name, "_", output_name(i), "_still_high"});
            else if (earlier[i] && fall_time[i] != enable_fall_time)
                fail({name, "_", output_name(i), "_late_fall"});
        end
    endtask

    task automatic check_gate_closes(input string name);
        int earlier;
        cycles(GATE_SETTLE);
        earlier = gated_edges;
        cycles(GATE_WINDOW);
        if (gated_edges != earlier || dut.gated_clock !== 1'b0)
            fail({name, "_clock_gate_open"});
    endtask

    task automatic drop_enable_running(input string name);
        @(posedge clk);
        #(OFF_EDGE);
        drop_enable({name, "_running"});
        check_gate_closes(name);
    endtask

    task automatic run_sequence(input int wait_value, input int stretch);
        string name;
        int    target;
        int    start;
        bit    seen;
        name        = $sformatf("wait_%0d", wait_value);
        target      = (wait_value > MIN_WAIT) ? wait_value : MIN_WAIT;
        wait_cycles = wait_value;
        clear_counts();
        raise_enable(start);
        await_ready(target + 8, seen);
        if (seen)
            check_sequence(name, start, target, 1'b1);
        cycles(stretch);
        if (stretch >= LONG_STRETCH && read_value.size() > 0) begin
            final_value = read_value[read_value.size() - 1];
            final_seen  = 1'b1;
        end
        drop_enable_running(name);
    endtask

    // Called just after a rising edge, so a clock stopped high keeps the
    // state of that edge.
    task automatic stop_clock(input bit stop_high);
        if (!stop_high)
            @(negedge clk);
        clock_run = 1'b0;
    endtask

    // The clock resumes on the next grid point after clock_run rises, so
    // TOGETHER sets it just ahead of a grid point and raises enable on it.
    task automatic resume(input int mode, output int start);
        realtime grid;
        start = cycle;
        case (mode)
            ENABLE_FIRST, ENABLE_FIRST_HIGH: begin
                enable = 1'b1;
                #(STOPPED);
                clock_run = 1'b1;
            end
            TOGETHER: begin
                grid = HALF * ($rtoi($realtime / HALF) + 1);
                #(grid - $realtime - 1.0);
                clock_run = 1'b1;
                #(1.0);
                enable = 1'b1;
            end
            CLOCK_FIRST: begin
                clock_run = 1'b1;
                check_gate_closes({resume_name(mode), "_idle"});
                raise_enable(start);
            end
        endcase
    endtask

    task automatic restart(input int state, input int mode);
        string name;
        int    target;
        int    start;
        bit    seen;
        name        = {"restart_", state_name(state), "_", resume_name(mode)};
        target      = (RESTART_WAIT > MIN_WAIT) ? RESTART_WAIT : MIN_WAIT;
        wait_cycles = RESTART_WAIT;
        raise_enable(start);

        case (state)
            DURING_WAIT:  begin wait (bias_en === 1'b1);   cycles(3); end
            AFTER_SAMPLE: begin wait (sample_en === 1'b1); cycles(1); end
            AFTER_READY:  begin wait (ready === 1'b1);     cycles(2); end
        endcase
        stop_clock(mode == ENABLE_FIRST_HIGH);

        #(STOPPED);
        drop_enable({name, "_stopped"});
        #(STOPPED);

        clear_counts();
        resume(mode, start);
        await_ready(target + 8, seen);
        if (seen)
            check_sequence(name, start, target, mode == CLOCK_FIRST);
        cycles(STRETCH);
        drop_enable_running(name);
    endtask

    task automatic check_held();
        real tolerance;
        real error;
        tolerance = 0.01 * dut_model.TRANSIMPEDANCE * FULL_SCALE;

        if (!final_seen)
            fail("held_output_final_missing");

        // A dead output would meet the settling check trivially, so the
        // final value must reach half the ideal level.
        if (!(final_value > 0.5 * dut_model.TRANSIMPEDANCE * i_in))
            fail("held_output_level");

        foreach (read_value[n]) begin
            error = read_value[n] - final_value;
            if (!(error <= tolerance && error >= -tolerance)) begin
                failures++;
                $display("FAIL held_output at %0.3f ns", read_time[n]);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    // rst_n and enable fall after time zero, because levels set at time
    // zero give the flops no falling edge to act on.
    initial begin
        #(ASSERT);
        rst_n  = 1'b0;
        enable = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        cycles(4);

        // Sequence at each wait
        run_sequence(0, STRETCH);
        run_sequence(1, STRETCH);
        run_sequence(8, STRETCH);
        run_sequence(15, LONG_STRETCH);

        // Restarts after a stopped clock
        for (int state = DURING_WAIT; state <= AFTER_READY; state++)
            for (int mode = ENABLE_FIRST; mode <= CLOCK_FIRST; mode++)
                restart(state, mode);

        // Held output while ready
        check_held();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
