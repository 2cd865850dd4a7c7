// phase generator reset from unknown registers

`timescale 1ns / 1ps

module phasegen_reset_tb;

    localparam real CLOCK_NS = 5.0;
    localparam int RESET_EDGES = 2;
    localparam int CHECKED_EDGES = 4 * 32 + 7;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       rot_en = 1'bx;
    logic [3:0] ph;
    logic [3:0] rot;
    logic       sync;

    phasegen dut (
        .clk(clk),
        .rst_n(rst_n),
        .rot_en(rot_en),
        .ph(ph),
        .rot(rot),
        .sync(sync)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    function automatic integer unknown_bits(input logic [8:0] outputs);
        integer count = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if ($isunknown(outputs[bit_index]))
                count++;
        return count;
    endfunction

    integer unknown_outputs = 0;
    integer unknown_at_start;
    integer edges = 0;

    initial begin
        // registers start unknown, as after power-up
        #1;
        unknown_at_start = unknown_bits({ph, rot, sync});
        $display("reset: %0d of 9 outputs unknown before the first edge", unknown_at_start);
        if (unknown_at_start != 9)
            $fatal(1, "reset: the outputs are not unknown before reset, so the test proves nothing");

        // reset with rot_en still unknown, then release it
        $display("reset: rst_n low for %0d edges with rot_en unknown", RESET_EDGES);
        repeat (RESET_EDGES) @(negedge clk);
        unknown_outputs += unknown_bits({ph, rot, sync});
        rst_n = 1'b1;
        rot_en = 1'b1;

        // count unknown output bits after every edge
        $display("reset: checking %0d edges after release", CHECKED_EDGES);
        repeat (CHECKED_EDGES) begin
            @(negedge clk);
            edges++;
            unknown_outputs += unknown_bits({ph, rot, sync});
            if (edges == 40)
                rot_en = 1'b0;
            if (edges == 100)
                rot_en = 1'b1;
        end

        $display("reset: ph = %b, rot = %b, sync = %b after %0d edges", ph, rot, sync, edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
