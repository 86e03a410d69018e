// Self-checking testbench for the counter around a behavioural oscillator.
`timescale 1ns / 1ps

module etalif_counter_tb;

    localparam real CLOCK_MHZ      = 16.368;
    localparam real CYCLE_NS       = 1000.0 / CLOCK_MHZ;
    localparam int  SYNC_CYCLES    = 2;
    localparam int  RUN_PERIODS    = 16;
    localparam int  TIMEOUT_CYCLES = 655;
    localparam int  WINDOW_CYCLES  = 256;
    localparam int  DRAIN_CYCLES   = 40;

    // Both counters share one window, so their sum is the number of edges in it and lies within one
    // edge of the expected figure at any phase.
    localparam real COUNT_TOLERANCE = 1.0;

    // The window opens 2 to 3 cycles after the rising edge that completes a run. With osc running
    // before test, the run begins on a rising edge between half a cycle before test and one period
    // after it.
    localparam real OPEN_EARLY_CYCLES = 1.0;
    localparam real OPEN_LATE_CYCLES  = 4.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test = 1'b0;
    logic       osc = 1'b0;
    logic [8:0] count;
    logic       done;
    logic       overflow;
    logic       fail;

    real half_period = 0.0;   // ns, 0 stops the oscillator
    real test_rose = 0.0;     // ns
    int  failures = 0;
    int  seed = 7331;

    etalif_counter dut (.*);

    // CLOCK AND RESET
    // rst_n falls from x at time 0, because the osc-domain flops see no clock edge before osc starts and
    // a reset that is merely initialised in its declaration would leave them unknown.
    initial rst_n = 1'b0;
    always #(CYCLE_NS / 2.0) clk = ~clk;

    // BEHAVIOURAL OSCILLATOR
    // The oscillator starts low, so its first rising edge comes one half period after it is started.
    always begin : oscillator
        if (half_period > 0.0) begin
            #(half_period) osc = ~osc;
        end else begin
            @(half_period);
        end
    end

    task automatic stop_oscillator;
        half_period = 0.0;
        disable oscillator;
        osc = 1'b0;
    endtask

    task automatic start_oscillator(input real frequency_mhz, input real phase_ns);
        stop_oscillator;
        #(phase_ns);
        if (frequency_mhz > 0.0) begin
            half_period = 500.0 / frequency_mhz;
        end
    endtask

    // CHECKS AND HELPERS
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    function automatic real expected_edges(input real frequency_mhz);
        return 2.0 * frequency_mhz * WINDOW_CYCLES / CLOCK_MHZ;
    endfunction

    // Mean time between the osc cycles that the valid detector sees. Its toggle runs at half the osc
    // frequency and is sampled on the reference, so above the reference it aliases and fewer are seen.
    function automatic real detected_period_ns(input real frequency_mhz);
        real toggle_mhz;

        toggle_mhz = frequency_mhz / 2.0;
        if (toggle_mhz <= CLOCK_MHZ / 2.0) begin
            return 1000.0 / frequency_mhz;
        end
        toggle_mhz = toggle_mhz - CLOCK_MHZ * $floor(toggle_mhz / CLOCK_MHZ + 0.5);
        return 500.0 / (toggle_mhz < 0.0 ? -toggle_mhz : toggle_mhz);
    endfunction

    task automatic raise_test;
        @(negedge clk);
        test = 1'b1;
        test_rose = $realtime;
    endtask

    task automatic wait_for_done(input real limit_us, output real done_us);
        while (!done && $realtime - test_rose < 1000.0 * limit_us) begin
            @(posedge clk);
            #1;
        end
        done_us = ($realtime - test_rose) / 1000.0;
    endtask

    task automatic drop_test;
        test = 1'b0;
        repeat (SYNC_CYCLES + 1) @(posedge clk);
        #1;
        check(!done && !overflow && !fail && count == 0, "outputs not cleared after test fell");
        repeat (10) @(posedge clk);
    endtask

    // Checks a finished run whose valid run of osc periods began at start_ns after test rose
    task automatic check_run(input string name, input real frequency_mhz, input real start_ns,
                             input real done_us);
        real        edges;
        real        period_ns;
        real        earliest_us;
        real        latest_us;
        logic [8:0] held;

        edges = expected_edges(frequency_mhz);
        period_ns = detected_period_ns(frequency_mhz);
        earliest_us = (start_ns + RUN_PERIODS * period_ns
                       + (WINDOW_CYCLES + DRAIN_CYCLES - OPEN_EARLY_CYCLES) * CYCLE_NS) / 1000.0;
        latest_us = (start_ns + (RUN_PERIODS + 1) * period_ns
                     + (WINDOW_CYCLES + DRAIN_CYCLES + OPEN_LATE_CYCLES) * CYCLE_NS) / 1000.0;

        $display("%-24s %7.3f MHz  count %3d  overflow %0b  fail %0b  expected %6.2f  done at %6.2f us",
                 name, frequency_mhz, count, overflow, fail, edges, done_us);
        check(done, $sformatf("%s: no done", name));
        check(!fail, $sformatf("%s: fail set", name));
        check(done_us >= earliest_us && done_us <= latest_us,
              $sformatf("%s: done at %.2f us, expected %.2f to %.2f us", name, done_us, earliest_us, latest_us));
        if (edges >= 511.0) begin
            check(count == 9'd511 && overflow, $sformatf("%s: no saturation", name));
        end else begin
            check(count >= edges - COUNT_TOLERANCE && count <= edges + COUNT_TOLERANCE && !overflow,
                  $sformatf("%s: count %0d, expected %.2f", name, count, edges));
        end

        held = count;
        repeat (100) @(posedge clk);
        #1;
        check(done && count == held && !fail, $sformatf("%s: result not held", name));
    endtask

    // ONE MEASUREMENT
    // A negative start runs the oscillator from before test rises, so its run begins once test is seen.
    task automatic measure(input string name, input real frequency_mhz, input real start_ns,
                           input real phase_ns);
        real done_us;
        real first_ns;

        if (start_ns < 0.0) begin
            @(negedge clk);
            start_oscillator(frequency_mhz, phase_ns);
            repeat (20) @(posedge clk);
            raise_test;
            first_ns = SYNC_CYCLES * CYCLE_NS;
        end else begin
            stop_oscillator;
            raise_test;
            #(start_ns);
            start_oscillator(frequency_mhz, phase_ns);
            first_ns = start_ns + phase_ns + 500.0 / frequency_mhz;
        end
        wait_for_done(60.0, done_us);
        check_run(name, frequency_mhz, first_ns, done_us);
        drop_test;
    endtask

    // NO VALID OSCILLATION
    // The run ends with fail exactly TIMEOUT_CYCLES after the synchronised test, which rises 1.5 cycles
    // after test because test changes on a falling clock edge.
    task automatic expect_fail(input string name, input real done_us);
        real timeout_us;

        timeout_us = (TIMEOUT_CYCLES + SYNC_CYCLES - 0.5) * CYCLE_NS / 1000.0;
        $display("%-24s count %3d  overflow %0b  fail %0b  done %0b  done at %6.2f us",
                 name, count, overflow, fail, done, done_us);
        check(done && fail, $sformatf("%s: no done with fail", name));
        check(count == 0 && !overflow, $sformatf("%s: count or overflow set", name));
        check(done_us > timeout_us - 0.5 * CYCLE_NS / 1000.0 && done_us < timeout_us + 0.5 * CYCLE_NS / 1000.0,
              $sformatf("%s: fail at %.3f us, expected %.3f us", name, done_us, timeout_us));
    endtask

    task automatic no_oscillation;
        real done_us;

        stop_oscillator;
        raise_test;
        wait_for_done(60.0, done_us);
        expect_fail("no oscillation", done_us);
        drop_test;
    endtask

    // Bursts of 12 periods with a 1.2 us gap never reach 16 periods in a run
    task automatic stutter(input real frequency_mhz);
        real done_us;

        stop_oscillator;
        raise_test;
        fork
            wait_for_done(60.0, done_us);
            forever begin
                start_oscillator(frequency_mhz, 0.0);
                #(12.0 * 1000.0 / frequency_mhz);
                stop_oscillator;
                #1200.0;
            end
        join_any
        disable fork;
        expect_fail("stuttering oscillation", done_us);
        drop_test;
    endtask

    // OSCILLATION THAT STOPS DURING ITS RUN
    // The first burst of 10 periods must not count towards the run when the gap breaks the rule, and
    // must count when it does not.
    task automatic dropout(input string name, input real frequency_mhz, input real gap_ns, input bit restarts);
        real done_us;
        real period_ns;
        real first_ns;
        real resumed_ns;

        period_ns = 1000.0 / frequency_mhz;
        stop_oscillator;
        raise_test;
        #2000.0;
        start_oscillator(frequency_mhz, 0.0);
        first_ns = $realtime - test_rose + period_ns / 2.0;
        #(10.0 * period_ns);
        stop_oscillator;
        #(gap_ns);
        start_oscillator(frequency_mhz, 0.0);
        resumed_ns = $realtime - test_rose + period_ns / 2.0;
        wait_for_done(60.0, done_us);

        // a run that survived the gap is 10 periods and the gap further on
        if (restarts) begin
            check_run(name, frequency_mhz, resumed_ns, done_us);
        end else begin
            check_run(name, frequency_mhz, first_ns + gap_ns, done_us);
        end
        drop_test;
    endtask

    // TEST DROPPED MID-WINDOW
    task automatic abandon(input real frequency_mhz);
        int rises;

        start_oscillator(frequency_mhz, 7.0);
        raise_test;
        #(RUN_PERIODS * 1000.0 / frequency_mhz + WINDOW_CYCLES / 2 * CYCLE_NS);
        @(negedge clk);
        test = 1'b0;

        rises = 0;
        repeat (2 * (TIMEOUT_CYCLES + WINDOW_CYCLES + DRAIN_CYCLES)) begin
            @(posedge clk);
            #1;
            if (done) rises++;
        end
        $display("test dropped mid-window: done seen in %0d cycles", rises);
        check(rises == 0, "done after test was dropped");
        check(count == 0 && !overflow && !fail, "outputs kept after test was dropped");
    endtask

    // SHORT DROP THEN A NEW RISE
    task automatic restart(input real frequency_mhz);
        real done_us;

        start_oscillator(frequency_mhz, 11.0);
        raise_test;
        #(RUN_PERIODS * 1000.0 / frequency_mhz + 100 * CYCLE_NS);
        @(negedge clk);
        test = 1'b0;
        repeat (3) @(negedge clk);
        raise_test;
        wait_for_done(60.0, done_us);
        check_run("restart after 3 cycles", frequency_mhz, SYNC_CYCLES * CYCLE_NS, done_us);
        drop_test;
    endtask

    // SEQUENCE
    initial begin
        real frequency_mhz;
        real phase_ns;

        repeat (5) begin
            @(posedge clk);
            #1;
            check(count == 0 && !done && !overflow && !fail, "outputs not zero in reset");
        end
        @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(posedge clk);

        // running before test
        measure("running", 2.8, -1.0, 0.0);
        measure("running", 3.0, -1.0, 13.0);
        measure("running", 3.5, -1.0, 29.0);
        measure("running", 3.77, -1.0, 41.0);
        measure("running", 4.1, -1.0, 5.0);
        measure("running", 4.6, -1.0, 53.0);
        measure("running", 7.9, -1.0, 17.0);
        measure("running", CLOCK_MHZ / 2.0, -1.0, 0.0);

        // starting after test
        measure("start at 6 us", 3.5, 6000.0, 0.0);
        measure("start at 10 us (DR15)", 2.7, 10000.0, 0.0);
        measure("start at 20 us", 2.7, 20000.0, 0.0);

        // above half the reference
        measure("running", 12.0, -1.0, 3.0);
        measure("running", 14.5, -1.0, 19.0);
        measure("running", CLOCK_MHZ, -1.0, 0.0);
        measure("running", 20.0, -1.0, 7.0);
        measure("running", 40.0, -1.0, 2.0);

        // random frequencies and phases in the untrimmed range
        void'($urandom(seed));
        repeat (8) begin
            frequency_mhz = 2.5 + 2.5 * $urandom_range(10000, 0) / 10000.0;
            phase_ns = $urandom_range(4000, 0) / 10.0;
            measure("random", frequency_mhz, -1.0, phase_ns);
        end

        // no valid oscillation
        no_oscillation;
        stutter(3.5);

        dropout("2 us dropout", 3.5, 2000.0, 1'b1);
        dropout("0.5 us dropout", 3.5, 500.0, 1'b0);
        abandon(3.5);
        restart(3.5);

        raise_test;
        repeat (SYNC_CYCLES + 400) @(posedge clk);
        #7;
        rst_n = 1'b0;
        #1;
        check(count == 0 && !done && !overflow && !fail, "outputs not cleared by reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
