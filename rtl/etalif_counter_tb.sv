// Self-checking testbench for the counter around a behavioural oscillator.
`timescale 1ns / 1ps

module etalif_counter_tb;

    localparam real CLOCK_MHZ     = 16.368;
    localparam int  WAIT_CYCLES   = 384;
    localparam int  WINDOW_CYCLES = 512;
    localparam int  SYNC_CYCLES   = 2;
    localparam int  DONE_CYCLES   = SYNC_CYCLES + WAIT_CYCLES + WINDOW_CYCLES;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic       osc = 1'b0;
    logic [8:0] count;
    logic       done;
    logic       overflow;

    real half_period = 0.0;   // ns, 0 stops the oscillator
    int  failures = 0;

    etalif_counter dut (.*);

    // REFERENCE CLOCK
    always #(500.0 / CLOCK_MHZ) clk = ~clk;

    // BEHAVIOURAL OSCILLATOR
    always begin : oscillator
        if (half_period > 0.0) begin
            #(half_period) osc = ~osc;
        end else begin
            @(half_period);
        end
    end

    task automatic start_oscillator(input real frequency_mhz, input real phase_ns);
        half_period = 0.0;
        disable oscillator;
        osc = 1'b0;
        #(phase_ns);
        if (frequency_mhz > 0.0) begin
            half_period = 500.0 / frequency_mhz;
        end
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic wait_for_done(output int cycles);
        cycles = 0;
        while (!done && cycles < DONE_CYCLES + 10) begin
            @(posedge clk);
            #1;
            cycles++;
        end
    endtask

    task automatic drop_test;
        test = 1'b0;
        repeat (SYNC_CYCLES + 1) @(posedge clk);
        #1;
        check(!done && !overflow && count == 0, "outputs not cleared after test fell");
        repeat (10) @(posedge clk);
    endtask

    // ONE MEASUREMENT
    // The oscillator phase against the window is arbitrary, so the count may be one edge off either way.
    task automatic measure(input real frequency_mhz, input real phase_ns);
        real        edges;
        int         cycles;
        logic [8:0] held;

        edges = 2.0 * frequency_mhz * WINDOW_CYCLES / CLOCK_MHZ;

        @(negedge clk);
        start_oscillator(frequency_mhz, phase_ns);
        @(negedge clk);
        test = 1'b1;
        wait_for_done(cycles);

        $display("%7.3f MHz  count %3d  overflow %0b  expected %6.2f  done after %0d cycles",
                 frequency_mhz, count, overflow, edges, cycles);
        check(done, $sformatf("%.3f MHz: no done", frequency_mhz));
        check(cycles == DONE_CYCLES, $sformatf("%.3f MHz: done after %0d cycles", frequency_mhz, cycles));
        if (edges >= 511.0) begin
            check(count == 9'd511 && overflow, $sformatf("%.3f MHz: no saturation", frequency_mhz));
        end else begin
            check(count >= edges - 1.0 && count <= edges + 1.0 && !overflow,
                  $sformatf("%.3f MHz: count out of range", frequency_mhz));
        end

        held = count;
        repeat (100) @(posedge clk);
        #1;
        check(done && count == held, $sformatf("%.3f MHz: result not held", frequency_mhz));

        drop_test;
    endtask

    // TEST DROPPED MID-WINDOW
    task automatic abandon(input real frequency_mhz);
        int rises;

        @(negedge clk);
        start_oscillator(frequency_mhz, 7.0);
        @(negedge clk);
        test = 1'b1;
        repeat (SYNC_CYCLES + WAIT_CYCLES + WINDOW_CYCLES / 2) @(posedge clk);
        @(negedge clk);
        test = 1'b0;

        rises = 0;
        repeat (2 * DONE_CYCLES) begin
            @(posedge clk);
            #1;
            if (done) rises++;
        end
        $display("test dropped mid-window: done seen in %0d cycles", rises);
        check(rises == 0, "done after test was dropped");
        check(count == 0 && !overflow, "count kept after test was dropped");
    endtask

    // SHORT DROP THEN A NEW RISE
    task automatic restart(input real frequency_mhz);
        real edges;
        int  cycles;

        edges = 2.0 * frequency_mhz * WINDOW_CYCLES / CLOCK_MHZ;

        @(negedge clk);
        start_oscillator(frequency_mhz, 11.0);
        @(negedge clk);
        test = 1'b1;
        repeat (SYNC_CYCLES + WAIT_CYCLES + 100) @(posedge clk);
        @(negedge clk);
        test = 1'b0;
        repeat (3) @(negedge clk);
        test = 1'b1;
        wait_for_done(cycles);

        $display("restart after a 3-cycle drop: count %0d expected %.2f, done after %0d cycles",
                 count, edges, cycles);
        check(cycles == DONE_CYCLES, "restart: window did not start afresh");
        check(count >= edges - 1.0 && count <= edges + 1.0, "restart: count out of range");
        drop_test;
    endtask

    // SEQUENCE
    initial begin
        repeat (5) begin
            @(posedge clk);
            #1;
            check(count == 0 && !done && !overflow, "outputs not zero in reset");
        end
        @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(posedge clk);

        measure(2.8, 0.0);
        measure(3.0, 13.0);
        measure(3.5, 29.0);
        measure(3.77, 41.0);
        measure(4.1, 5.0);
        measure(4.6, 53.0);
        measure(7.9, 17.0);
        measure(CLOCK_MHZ / 2.0, 0.0);
        measure(0.0, 0.0);
        abandon(3.5);
        restart(3.5);

        @(negedge clk);
        test = 1'b1;
        repeat (SYNC_CYCLES + WAIT_CYCLES + 50) @(posedge clk);
        #7;
        rst_n = 1'b0;
        #1;
        check(count == 0 && !done && !overflow, "outputs not cleared by reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
