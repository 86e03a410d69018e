// Test-mode counter that measures the oscillation on osc against the reference clock.
`timescale 1ns / 1ps

module etalif_counter (
    input  logic       clk,      // 16.368 MHz reference
    input  logic       rst_n,
    input  logic       test,
    input  logic       osc,
    output logic [8:0] count,
    output logic       done,
    output logic       overflow
);

    localparam int WAIT_CYCLES   = 384;
    localparam int WINDOW_CYCLES = 512;

    typedef enum logic [1:0] {SETTLE, WINDOW, HOLD} state_t;

    state_t     state;
    logic [8:0] timer;
    logic [1:0] test_sync;
    logic [2:0] osc_sync;   // two synchroniser flops and one for the edge detector
    logic       osc_edge;

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= '0;
            osc_sync  <= '0;
        end else begin
            test_sync <= {test_sync[0], test};
            osc_sync  <= {osc_sync[1:0], osc};
        end
    end

    assign osc_edge = osc_sync[2] ^ osc_sync[1];

    // MEASUREMENT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= SETTLE;
            timer    <= '0;
            count    <= '0;
            done     <= 1'b0;
            overflow <= 1'b0;
        end else if (!test_sync[1]) begin
            state    <= SETTLE;
            timer    <= '0;
            count    <= '0;
            done     <= 1'b0;
            overflow <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (timer == 9'(WAIT_CYCLES - 1)) begin
                        state <= WINDOW;
                        timer <= '0;
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                // The edge that reaches 511 sets overflow and the count then holds, so a fast part never
                // wraps into a slow one.
                WINDOW: begin
                    if (osc_edge && count != 9'h1ff) begin
                        count <= count + 9'd1;
                    end
                    if (osc_edge && count == 9'h1fe) begin
                        overflow <= 1'b1;
                    end
                    if (timer == 9'(WINDOW_CYCLES - 1)) begin
                        state <= HOLD;
                        done  <= 1'b1;
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                default: ;  // HOLD keeps count and done
            endcase
        end
    end

endmodule
