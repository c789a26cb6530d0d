// amp_cal with one input and one output vector for d_cosim

`timescale 1ns / 1ps

module amp_cal_cosim (
    input  logic [3:0] inputs,
    output logic [4:0] outputs
);

    logic [3:0] tail;
    logic       done;

    amp_cal search (
        .clk  (inputs[0]),
        .en   (inputs[1]),
        .pd   (inputs[2]),
        .cmp  (inputs[3]),
        .tail (tail),
        .done (done)
    );

    assign outputs = {done, tail};

endmodule
