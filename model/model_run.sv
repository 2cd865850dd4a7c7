// putsinc model testbench: tone in, boundary samples out

`timescale 1ns / 1ps

module model_run;

    logic clk = 0;
    logic rst_n = 0;
    logic rot_en = 1;
    logic [3:0] ph, rot, trim;
    logic sync;
    real vin = 0.0;
    real out_i, out_q;

    real tone_hz, amplitude, phase_deg, step_ns;
    int windows, tone_windows, code, handle, taken;
    string record;
    bit running = 0;

    phasegen logic_core (.clk(clk), .rst_n(rst_n), .rot_en(rot_en), .ph(ph), .rot(rot), .sync(sync));
    putsinc_model dut (.ph(ph), .rot(rot), .trim(trim), .vin(vin), .out_i(out_i), .out_q(out_q));

    // 200 MHz clock, rising edges on multiples of 5 ns
    always #2.5 clk = ~clk;

    initial begin
        if (!$value$plusargs("tone_hz=%f", tone_hz)) $fatal(1, "model_run: no +tone_hz");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_run: no +amplitude");
        if (!$value$plusargs("windows=%d", windows)) $fatal(1, "model_run: no +windows");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "model_run: no +record");
        if (!$value$plusargs("phase_deg=%f", phase_deg)) phase_deg = 0.0;
        if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 0.25;
        if (!$value$plusargs("trim=%d", code)) code = 8;
        if (!$value$plusargs("tone_windows=%d", tone_windows)) tone_windows = 0;
        if ($test$plusargs("held")) rot_en = 0;
        trim = code[3:0];
        handle = $fopen(record, "w");
        if (handle == 0) $fatal(1, "model_run: cannot write %s", record);

        // release reset just before a rising edge
        #12.5 rst_n = 1;
    end

    // start the tone at the first boundary after reset
    always @(posedge sync) if (!running) running = 1;

    // hold each step's mid-point value, so that the model's integral is the mid-point rule
    initial begin
        wait (running);
        forever begin
            // a tone limited to tone_windows stops at a boundary, for the free response
            if (tone_windows > 0 && taken > tone_windows)
                vin = 0.0;
            else
                vin = amplitude * $cos(6.283185307179586 * tone_hz * ($realtime + 0.5 * step_ns) * 1e-9
                                   + phase_deg * 3.141592653589793 / 180.0);
            #(step_ns);
        end
    end

    // sample every boundary before the rotation switches make
    always @(posedge sync) begin
        #0.001;
        $fdisplay(handle, "%.6f %.9e %.9e", $realtime - 0.001, out_i, out_q);
        taken++;
        if (taken > windows) begin
            $fclose(handle);
            $finish;
        end
    end

endmodule
