// phase generator bench around the model

`timescale 1ns / 1ps

module phasegen_tb;

    localparam real CLOCK_NS = 5.0;
    localparam real WINDOW_NS = 32 * CLOCK_NS;
    localparam real CARRIER_HZ = 50.0e6;
    localparam real OFFSET_HZ = 87.5e3;
    localparam real AMPLITUDE = 0.1;
    localparam real INPUT_STEP_NS = 0.5;
    localparam real MIN_SIDE_DB = 5.0;
    localparam real PI = 3.14159265358979;

    // two cycles of 87.5 kHz under a Hann window, after six pole time constants
    localparam int SETTLE_WINDOWS = 80;
    localparam int RECORD_WINDOWS = 143;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       rot_en = 1'b1;
    logic [3:0] ph;
    logic [3:0] rot;
    logic       sync;
    logic [3:0] trim = 4'd8;
    real        vin = 0.0;
    real        out_i;
    real        out_q;

    phasegen dut (
        .clk(clk),
        .rst_n(rst_n),
        .rot_en(rot_en),
        .ph(ph),
        .rot(rot),
        .sync(sync)
    );

    putsinc_model model (
        .ph(ph),
        .rot(rot),
        .trim(trim),
        .vin(vin),
        .out_i(out_i),
        .out_q(out_q)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    integer failures = 0;
    integer checks = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 20)
            $display("logic: FAIL at %0t ps: %s", $time, what);
    endtask

    function automatic bit one_hot(input logic [3:0] value);
        return !$isunknown(value) && (value == 4'b0001 || value == 4'b0010 || value == 4'b0100 || value == 4'b1000);
    endfunction

    // expected state, moved by the same edges as the design
    integer tap_ref = 0;
    integer rot_ref = 0;
    logic   sync_ref = 1'b0;

    always @(posedge clk) begin
        if (!rst_n) begin
            tap_ref <= 0;
            rot_ref <= 0;
            sync_ref <= 1'b0;
        end else begin
            tap_ref <= (tap_ref + 1) % 32;
            if (tap_ref == 31 && rot_en)
                rot_ref <= (rot_ref + 1) % 4;
            sync_ref <= (tap_ref == 31);
        end
    end

    // compare every output after each edge
    always @(posedge clk) begin
        #0.1;
        checks = checks + 1;
        if (!one_hot(ph))
            fail($sformatf("ph = %b is not one-hot", ph));
        else if (ph != 4'b0001 << (tap_ref % 4))
            fail($sformatf("ph = %b in tap %0d", ph, tap_ref));
        if (!one_hot(rot))
            fail($sformatf("rot = %b is not one-hot", rot));
        else if (rot != 4'b0001 << rot_ref)
            fail($sformatf("rot = %b where rot%0d is due", rot, rot_ref));
        if (sync !== sync_ref)
            fail($sformatf("sync = %b in tap %0d", sync, tap_ref));
    end

    // taps between sync pulses and the order of rotation steps
    integer taps_since_sync = -1;
    logic [3:0] rot_before = 4'b0001;
    integer rot_steps = 0;

    always @(posedge clk) begin
        #0.2;
        if (!rst_n) begin
            taps_since_sync = -1;
        end else if (sync) begin
            if (taps_since_sync != -1 && taps_since_sync != 31)
                fail($sformatf("window of %0d taps", taps_since_sync + 1));
            taps_since_sync = 0;
        end else if (taps_since_sync >= 0) begin
            taps_since_sync = taps_since_sync + 1;
        end
        if (rst_n && rot !== rot_before) begin
            rot_steps = rot_steps + 1;
            if (rot !== {rot_before[2:0], rot_before[3]})
                fail($sformatf("rotation from %b to %b skips the order I+, Q-, I-, Q+", rot_before, rot));
            if (!sync)
                fail($sformatf("rotation to %b away from a window boundary", rot));
        end
        rot_before = rot;
    end

    // stimulus moves on falling edges, away from the design's own
    task automatic wait_taps(input integer count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_boundary();
        @(negedge clk);
        while (tap_ref != 0)
            @(negedge clk);
    endtask

    // window samples of Z = I - jQ, taken on the edge that ends tap 31
    real    z_real [0:RECORD_WINDOWS + SETTLE_WINDOWS - 1];
    real    z_imag [0:RECORD_WINDOWS + SETTLE_WINDOWS - 1];
    integer window_count = 0;
    logic   recording = 1'b0;

    always @(posedge clk) begin
        if (recording && rst_n && tap_ref == 31 && window_count < RECORD_WINDOWS + SETTLE_WINDOWS) begin
            z_real[window_count] = out_i;
            z_imag[window_count] = -out_q;
            window_count = window_count + 1;
        end
    end

    // hold each step's mid-point value, so that the model integrates by the mid-point rule
    real tone_hz = 0.0;
    always #(INPUT_STEP_NS)
        vin = AMPLITUDE * $cos(2.0 * PI * tone_hz * ($realtime + 0.5 * INPUT_STEP_NS) * 1.0e-9);

    // magnitude of the low-IF line at frequency_hz on the recorded Z
    function automatic real line_magnitude(input real frequency_hz);
        real sum_real, sum_imag, angle, weight, weights;
        sum_real = 0.0;
        sum_imag = 0.0;
        weights = 0.0;
        for (int k = 0; k < RECORD_WINDOWS; k++) begin
            weight = 0.5 - 0.5 * $cos(2.0 * PI * (k + 0.5) / RECORD_WINDOWS);
            angle = -2.0 * PI * frequency_hz * k * WINDOW_NS * 1.0e-9;
            sum_real += weight * (z_real[SETTLE_WINDOWS + k] * $cos(angle) - z_imag[SETTLE_WINDOWS + k] * $sin(angle));
            sum_imag += weight * (z_real[SETTLE_WINDOWS + k] * $sin(angle) + z_imag[SETTLE_WINDOWS + k] * $cos(angle));
            weights += weight;
        end
        return $sqrt(sum_real * sum_real + sum_imag * sum_imag) / weights;
    endfunction

    // run one tone from reset and return its line on Z at its own low IF
    task automatic tone_run(input real frequency_hz, input real line_hz, output real magnitude);
        rst_n = 1'b0;
        tone_hz = frequency_hz;
        wait_taps(4);
        rst_n = 1'b1;
        window_count = 0;
        recording = 1'b1;
        wait (window_count == RECORD_WINDOWS + SETTLE_WINDOWS);
        recording = 1'b0;
        tone_hz = 0.0;
        magnitude = line_magnitude(line_hz);
    endtask

    integer held;
    real    wanted;
    real    image;
    real    side_db;

    initial begin
        // reset and free running
        $display("logic: reset, then 40 windows free running");
        wait_taps(3);
        rst_n = 1'b1;
        wait_taps(40 * 32);
        if (rot_steps < 39)
            fail($sformatf("%0d rotation steps in 40 windows", rot_steps));
        $display("logic: %0d checks, %0d failed so far", checks, failures);

        // hold rotation for three windows, with rot_en low across boundaries
        $display("logic: rot_en hold and release");
        wait_boundary();
        wait_taps(5);
        rot_en = 1'b0;
        held = rot_steps;
        wait_taps(3 * 32);
        if (rot_steps != held)
            fail($sformatf("%0d rotation steps while rot_en was low", rot_steps - held));

        // a pulse of rot_en away from the boundary must not move rot
        wait_boundary();
        wait_taps(10);
        rot_en = 1'b1;
        wait_taps(2);
        rot_en = 1'b0;
        wait_taps(32);
        if (rot_steps != held)
            fail("rot_en pulse inside a window moved rot");

        // release and count one step at the next boundary
        rot_en = 1'b1;
        wait_boundary();
        wait_taps(1);
        if (rot_steps != held + 1)
            fail($sformatf("%0d rotation steps at the first boundary after release", rot_steps - held));
        $display("logic: %0d checks, %0d failed so far", checks, failures);

        // reset in the middle of a window, in two places
        $display("logic: reset mid-window");
        wait_boundary();
        wait_taps(13);
        rst_n = 1'b0;
        wait_taps(2);
        if (ph !== 4'b0001 || rot !== 4'b0001 || sync !== 1'b0)
            fail($sformatf("under reset ph = %b, rot = %b, sync = %b", ph, rot, sync));
        rst_n = 1'b1;
        wait_taps(31);
        if (sync !== 1'b0)
            fail("sync before the 32nd tap after reset");
        wait_taps(1);
        if (sync !== 1'b1)
            fail("no sync on the 32nd tap after reset");
        wait_taps(2 * 32 + 30);
        rst_n = 1'b0;
        wait_taps(1);
        rst_n = 1'b1;
        wait_taps(4 * 32);
        $display("logic: %0d checks, %0d failed so far", checks, failures);

        // rotation order through the model: only I+, Q-, I-, Q+ puts the pole above the carrier
        $display("logic: model tone at 50 MHz + 87.5 kHz");
        tone_run(CARRIER_HZ + OFFSET_HZ, OFFSET_HZ, wanted);
        $display("logic: model tone at 50 MHz - 87.5 kHz");
        tone_run(CARRIER_HZ - OFFSET_HZ, -OFFSET_HZ, image);
        if (!(wanted > 0.0) || !(image > 0.0)) begin
            fail($sformatf("no low-IF output from the model (%g V and %g V)", wanted, image));
        end else begin
            side_db = 20.0 * $log10(wanted / image);
            $display("logic: low IF on Z %.4f V above the carrier, %.4f V below, %.2f dB apart",
                     wanted, image, side_db);
            if (side_db < MIN_SIDE_DB)
                fail($sformatf("tone above the carrier only %.2f dB over the one below", side_db));
        end

        $display("logic: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
