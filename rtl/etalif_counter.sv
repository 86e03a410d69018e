// Test-mode counter that counts the oscillation on osc in its own clock domain over a reference window.
`timescale 1ns / 1ps

module etalif_counter (
    input  logic       clk,      // 16.368 MHz reference
    input  logic       rst_n,
    input  logic       test,
    input  logic       osc,
    output logic [8:0] count,
    output logic       done,
    output logic       overflow,
    output logic       fail
);

    localparam int RUN_CYCLES     = 16;    // osc cycles (32 edges) that make the oscillation valid
    localparam int GAP_CYCLES     = 16;    // longest osc period in a run, in reference cycles (0.98 us)
    localparam int TIMEOUT_CYCLES = 655;   // 40 us from the synchronised test
    localparam int WINDOW_CYCLES  = 256;   // 15.64 us
    localparam int DRAIN_CYCLES   = 40;

    typedef enum logic [1:0] {ARM, WINDOW, DRAIN, HOLD} state_t;

    state_t     state;
    logic [9:0] timer;
    logic [4:0] run;          // osc periods in the current run
    logic [4:0] quiet;        // reference cycles since the last rising edge of osc
    logic       window_open;  // enable into the osc domain
    logic       clear_counts; // clear into the osc domain
    logic [1:0] test_sync;
    logic [2:0] toggle_sync;  // two synchroniser flops and one for the change detector
    logic       osc_cycle;
    logic [9:0] total;

    logic       osc_toggle;
    logic [8:0] rise_count;
    logic [8:0] fall_count;

    // OSC DOMAIN
    // rst_n is released asynchronously to osc. A recovery violation at release is harmless, because the
    // toggle only feeds a synchroniser and the counters are cleared again before every window.
    // window_open takes priority over clear_counts, because the two change on the same clock edge and
    // their synchronisers may resolve an osc edge apart.
    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            osc_toggle <= 1'b0;
        end else begin
            osc_toggle <= ~osc_toggle;
        end
    end

    etalif_counter_edges rise_edges (
        .clock        (osc),
        .rst_n        (rst_n),
        .window_open  (window_open),
        .clear_counts (clear_counts),
        .count        (rise_count)
    );

    etalif_counter_edges fall_edges (
        .clock        (~osc),
        .rst_n        (rst_n),
        .window_open  (window_open),
        .clear_counts (clear_counts),
        .count        (fall_count)
    );

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync   <= '0;
            toggle_sync <= '0;
        end else begin
            test_sync   <= {test_sync[0], test};
            toggle_sync <= {toggle_sync[1:0], osc_toggle};
        end
    end

    // osc_toggle changes once per osc cycle, so the detector sees every cycle below the reference
    // frequency. Above it the toggle aliases, and only from about 31.7 to 33.8 MHz (near twice the
    // reference) does it look too slow to pass the valid rule.
    assign osc_cycle = toggle_sync[2] ^ toggle_sync[1];

    assign total = {1'b0, rise_count} + {1'b0, fall_count};

    // MEASUREMENT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= ARM;
            timer        <= '0;
            run          <= '0;
            quiet        <= 5'(GAP_CYCLES);
            window_open  <= 1'b0;
            clear_counts <= 1'b1;
            count        <= '0;
            done         <= 1'b0;
            overflow     <= 1'b0;
            fail         <= 1'b0;
        end else if (!test_sync[1]) begin
            state        <= ARM;
            timer        <= '0;
            run          <= '0;
            quiet        <= 5'(GAP_CYCLES);
            window_open  <= 1'b0;
            clear_counts <= 1'b1;
            count        <= '0;
            done         <= 1'b0;
            overflow     <= 1'b0;
            fail         <= 1'b0;
        end else begin
            case (state)
                // A rising edge of osc more than GAP_CYCLES after the previous one starts a new run, so
                // a stopped or stuttering oscillation never opens the window.
                ARM: begin
                    timer <= timer + 10'd1;
                    if (osc_cycle) begin
                        quiet <= '0;
                        run   <= (quiet == 5'(GAP_CYCLES)) ? 5'd0 : run + 5'd1;
                    end else if (quiet != 5'(GAP_CYCLES)) begin
                        quiet <= quiet + 5'd1;
                    end

                    if (osc_cycle && quiet != 5'(GAP_CYCLES) && run == 5'(RUN_CYCLES - 1)) begin
                        state        <= WINDOW;
                        timer        <= '0;
                        window_open  <= 1'b1;
                        clear_counts <= 1'b0;
                    end else if (timer == 10'(TIMEOUT_CYCLES - 1)) begin
                        state <= HOLD;
                        done  <= 1'b1;
                        fail  <= 1'b1;
                    end
                end

                WINDOW: begin
                    if (timer == 10'(WINDOW_CYCLES - 1)) begin
                        state       <= DRAIN;
                        timer       <= '0;
                        window_open <= 1'b0;
                    end else begin
                        timer <= timer + 10'd1;
                    end
                end

                // The osc domain needs two of its own edges of each kind to see window_open fall. The
                // drain covers two periods of the slowest oscillation that the valid rule accepts (16
                // cycles), and a stopped oscillation cannot move the counters at all. Both counters
                // therefore hold still at the capture, which needs no synchroniser.
                DRAIN: begin
                    if (timer == 10'(DRAIN_CYCLES - 1)) begin
                        state    <= HOLD;
                        count    <= (total >= 10'd511) ? 9'h1ff : total[8:0];
                        overflow <= total >= 10'd511;
                        done     <= 1'b1;
                    end else begin
                        timer <= timer + 10'd1;
                    end
                end

                default: ;  // HOLD keeps count, done, overflow and fail
            endcase
        end
    end

endmodule

// Edges of one polarity of osc, counted while the synchronised window is open.
module etalif_counter_edges (
    input  logic       clock,
    input  logic       rst_n,
    input  logic       window_open,
    input  logic       clear_counts,
    output logic [8:0] count
);

    logic [1:0] enable_sync;
    logic [1:0] clear_sync;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= '0;
            clear_sync  <= '0;
            count       <= '0;
        end else begin
            enable_sync <= {enable_sync[0], window_open};
            clear_sync  <= {clear_sync[0], clear_counts};
            if (enable_sync[1]) begin
                if (count != 9'h1ff) count <= count + 9'd1;
            end else if (clear_sync[1]) begin
                count <= '0;
            end
        end
    end

endmodule
