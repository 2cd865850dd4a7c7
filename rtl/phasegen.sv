// putsinc phase generator

`timescale 1ns / 1ps

module phasegen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rot_en,
    output logic [3:0] ph,
    output logic [3:0] rot,
    output logic       sync
);

    logic [4:0] tap;
    logic [1:0] rot_state;
    logic       boundary;

    // last tap of the window: ph3 of the eighth cycle
    assign boundary = (tap == 5'd31);

    // phase ring and tap counter
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            ph  <= 4'b0001;
            tap <= 5'd0;
        end else begin
            ph  <= {ph[2:0], ph[3]};
            tap <= tap + 5'd1;
        end
    end

    // rotation state, moved at each window boundary unless held
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            rot_state <= 2'd0;
            rot       <= 4'b0001;
        end else if (boundary && rot_en) begin
            rot_state <= rot_state + 2'd1;
            rot       <= 4'b0001 << (rot_state + 2'd1);
        end
    end

    // sync high during the first tap of each window
    always_ff @(posedge clk) begin
        if (!rst_n)
            sync <= 1'b0;
        else
            sync <= boundary;
    end

endmodule
