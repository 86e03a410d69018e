// Reset testbench that counts unknown counter outputs in every cycle from reset on.
`timescale 1ns / 1ps

module etalif_counter_reset_tb;

    localparam real CLOCK_MHZ = 16.368;
    localparam int  CYCLES    = 40000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test = 1'b0;
    logic       osc = 1'b0;
    logic [8:0] count;
    logic       done;
    logic       overflow;
    logic       fail;

    int unknown_outputs = 0;
    int samples = 0;
    int done_runs = 0;
    int fail_runs = 0;
    int seed = 20261;

    etalif_counter dut (.*);

    // CLOCK AND RESET
    // rst_n is driven from an initial block rather than its declaration, so that it falls from x at time 0.
    initial rst_n = 1'b0;
    always #(500.0 / CLOCK_MHZ) clk = ~clk;

    // UNKNOWN OUTPUT MONITOR
    always @(clk) begin
        #1;
        samples++;
        // Icarus returns 1 from $isunknown on any concatenation, so each output is tested alone.
        if ($isunknown(count) || $isunknown(done) || $isunknown(overflow) || $isunknown(fail)) begin
            unknown_outputs++;
            if (unknown_outputs <= 10) begin
                $display("unknown output at %0t: count %b done %b overflow %b fail %b",
                         $realtime, count, done, overflow, fail);
            end
        end
    end

    always @(posedge done) done_runs++;
    always @(posedge fail) fail_runs++;

    // ASYNCHRONOUS OSCILLATION
    // Bursts of random half periods, mostly too short to open the window, with pauses up to 2 us and
    // sometimes one long enough for the timeout
    initial begin
        void'($urandom(seed));
        forever begin
            repeat ($urandom_range(3, 0) == 0 ? $urandom_range(400, 1) : $urandom_range(30, 1)) begin
                #($urandom_range(200, 20));
                osc = ~osc;
            end
            #($urandom_range(7, 0) == 0 ? $urandom_range(60000, 0) : $urandom_range(2000, 0));
        end
    end

    // TEST AND RESET SEQUENCE
    initial begin
        int cycle;

        repeat (8) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        cycle = 0;
        while (cycle < CYCLES) begin
            int length;

            length = $urandom_range(1200, 1);
            #($urandom_range(60, 0));
            test = ~test;
            repeat (length) @(posedge clk);
            cycle += length;

            if ($urandom_range(7, 0) == 0) begin
                #($urandom_range(60, 0));
                rst_n = 1'b0;
                repeat ($urandom_range(4, 1)) @(posedge clk);
                @(negedge clk);
                rst_n = 1'b1;
            end
        end

        $display("done_runs = %0d", done_runs);
        $display("fail_runs = %0d", fail_runs);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
