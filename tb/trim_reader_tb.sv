// trim reader: one tone into the model, window samples out

`timescale 1ns / 1ps

module trim_reader_tb;

    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       rot_en = 1'b1;
    logic [3:0] ph;
    logic [3:0] rot;
    logic       sync;
    logic [3:0] trim;
    real        vin = 0.0;
    real        out_i;
    real        out_q;

    real    tone_hz;
    real    amplitude;
    real    phase_deg;
    real    step_ns;
    integer windows;
    integer code;
    integer handle;
    integer taken = 0;
    string  record;
    bit     running = 1'b0;

    phasegen logic_core (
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

    always #2.5 clk = ~clk;

    // read the run's settings
    initial begin
        if (!$value$plusargs("tone_hz=%f", tone_hz))
            $fatal(1, "trim reader: no +tone_hz");
        if (!$value$plusargs("amplitude=%f", amplitude))
            $fatal(1, "trim reader: no +amplitude");
        if (!$value$plusargs("phase_deg=%f", phase_deg))
            $fatal(1, "trim reader: no +phase_deg");
        if (!$value$plusargs("trim=%d", code) || code < 0 || code > 15)
            $fatal(1, "trim reader: no +trim code from 0 to 15");
        if (!$value$plusargs("windows=%d", windows) || windows < 1)
            $fatal(1, "trim reader: no +windows");
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "trim reader: no +record");
        if (!$value$plusargs("step_ns=%f", step_ns))
            step_ns = 0.5;
        trim = code[3:0];
        handle = $fopen(record, "w");
        if (handle == 0)
            $fatal(1, "trim reader: cannot write %s", record);

        // release reset between edges, and start the tone at the first boundary
        #12.5 rst_n = 1'b1;
        @(posedge sync);
        running = 1'b1;
    end

    // hold each step's mid-point value, so that the model integrates by the mid-point rule
    initial begin
        wait (running);
        forever begin
            vin = amplitude * $cos(2.0 * PI * tone_hz * ($realtime + 0.5 * step_ns) * 1.0e-9
                                   + phase_deg * PI / 180.0);
            #(step_ns);
        end
    end

    // sample each boundary after the model has closed the window and before rotation makes
    always @(posedge sync) if (running) begin
        #0.001;
        if (taken > 0)
            $fdisplay(handle, "%.6f %.9e %.9e", $realtime - 0.001, out_i, out_q);
        taken++;
        if (taken > windows) begin
            $fclose(handle);
            $finish;
        end
    end

endmodule
