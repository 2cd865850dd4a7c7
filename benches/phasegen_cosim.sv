// phase generator for d_cosim

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first listed bit as the MSB
module phasegen_cosim (
    input  logic [2:0] controls,
    output logic [8:0] outputs
);

    logic [3:0] ph;
    logic [3:0] rot;
    logic       sync;

    phasegen logic_core (
        .clk(controls[2]),
        .rst_n(controls[1]),
        .rot_en(controls[0]),
        .ph(ph),
        .rot(rot),
        .sync(sync)
    );

    assign outputs = {ph[0], ph[1], ph[2], ph[3], rot[0], rot[1], rot[2], rot[3], sync};

endmodule
