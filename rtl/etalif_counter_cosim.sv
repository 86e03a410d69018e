// Two-vector wrapper that lets ngspice run the counter through d_cosim.
`timescale 1ns / 1ps

module etalif_counter_cosim (
    input  logic [3:0]  pins_in,    // {clk, rst_n, test, osc}
    output logic [11:0] pins_out    // {fail, overflow, done, count[8:0]}
);

    logic [8:0] count;
    logic       done;
    logic       overflow;
    logic       fail;

    etalif_counter counter (
        .clk      (pins_in[3]),
        .rst_n    (pins_in[2]),
        .test     (pins_in[1]),
        .osc      (pins_in[0]),
        .count    (count),
        .done     (done),
        .overflow (overflow),
        .fail     (fail)
    );

    assign pins_out = {fail, overflow, done, count};

endmodule
