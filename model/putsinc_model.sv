// putsinc real-number model

`timescale 1ns / 1ps

module putsinc_model (
    input  logic [3:0] ph,
    input  logic [3:0] rot,
    input  logic [3:0] trim,
    input  real        vin,
    output real        out_i,
    output real        out_q
);

    localparam int I_PLUS = 0, Q_PLUS = 1, I_MINUS = 2, Q_MINUS = 3;
    localparam int NAMES = 16;
    localparam real BOLTZMANN = 1.380649e-23;

    // parameters, all required
    real gm_siemens;          // differential transconductance
    real gm_a3;               // i = gm (v + a3 v^3), 1/V^2
    real gm_noise;            // transconductor input noise, V/sqrt(Hz), differential
    real steer_share;         // share of a switch current that reaches its integrator at code 8
    real cf_farad;            // fixed feedback capacitor
    real cr_farad;            // rotating capacitor
    real opamp_gain;          // DC gain, V/V
    real opamp_tau_ns;        // settling time constant of an integrator output
    real opamp_noise;         // opamp input noise, V/sqrt(Hz)
    real dump_ohm;            // summing node to dump through the switches
    real temperature_c;
    real rotation_make_ns;    // rotation switches make this long after rot changes
    real q_gain_error;
    real q_skew_ps;
    real trim_step;
    real seed;

    string names [NAMES] = '{"gm_siemens", "gm_a3", "gm_noise", "steer_share", "cf_farad",
                             "cr_farad", "opamp_gain", "opamp_tau_ns", "opamp_noise", "dump_ohm",
                             "temperature_c", "rotation_make_ns", "q_gain_error", "q_skew_ps",
                             "trim_step", "seed"};
    bit given [NAMES];

    // integrator states: voltage across the feedback, and the lagging output
    real across [4];
    real output_v [4];
    real last_time;
    real last_vin;
    logic [1:0] i_phase, i_next;    // {ph2, ph0}, on the nominal edges
    logic [1:0] q_phase, q_next;    // {ph3, ph1}, Q edges moved by q_skew_ps
    logic [1:0] rot_index;
    logic [63:0] random_state;
    bit ready = 0;

    function automatic int name_index(input string name);
        for (int n = 0; n < NAMES; n++)
            if (names[n] == name)
                return n;
        return -1;
    endfunction

    task automatic set_param(input string name, input real value);
        int n;
        n = name_index(name);
        if (n < 0)
            $fatal(1, "putsinc_model: unknown parameter %s", name);
        case (n)
            0:   gm_siemens = value;
            1:   gm_a3 = value;
            2:   gm_noise = value;
            3:   steer_share = value;
            4:   cf_farad = value;
            5:   cr_farad = value;
            6:   opamp_gain = value;
            7:   opamp_tau_ns = value;
            8:   opamp_noise = value;
            9:   dump_ohm = value;
            10:  temperature_c = value;
            11:  rotation_make_ns = value;
            12:  q_gain_error = value;
            13:  q_skew_ps = value;
            14:  trim_step = value;
            15:  seed = value;
        endcase
        given[n] = 1;
    endtask

    // read the parameter file (name value a line, # starts a comment line), then single overrides
    initial begin
        string path, name, text;
        int handle, count;
        real value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "putsinc_model: no +model_params=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "putsinc_model: cannot open %s", path);
        while (!$feof(handle)) begin
            count = $fgets(text, handle);
            if (count == 0)
                break;
            if (text == "\n" || text.len() == 0 || text[0] == "#")
                continue;
            count = $sscanf(text, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "putsinc_model: unparsed line in %s: %s", path, text);
            set_param(name, value);
        end
        $fclose(handle);

        for (int n = 0; n < NAMES; n++)
            if ($value$plusargs({names[n], "=%f"}, value))
                set_param(names[n], value);
        for (int n = 0; n < NAMES; n++)
            if (!given[n])
                $fatal(1, "putsinc_model: parameter %s is missing", names[n]);
        if (cf_farad <= 0 || cr_farad <= 0 || gm_siemens <= 0 || opamp_gain <= 0 || opamp_tau_ns < 0)
            $fatal(1, "putsinc_model: capacitors, gm and opamp gain must be positive");

        random_state = 64'h9e3779b97f4a7c15 ^ 64'(longint'(seed));
        for (int k = 0; k < 4; k++) begin
            across[k] = 0.0;
            output_v[k] = 0.0;
        end
        last_time = $realtime;
        last_vin = vin;
        i_phase = {ph[2], ph[0]};
        q_phase = {ph[3], ph[1]};
        i_next = i_phase;
        q_next = q_phase;
        rot_index = one_hot_index(rot);
        ready = 1;
    end

    function automatic logic [1:0] one_hot_index(input logic [3:0] state);
        case (state)
            4'b0001: return 2'd0;
            4'b0010: return 2'd1;
            4'b0100: return 2'd2;
            4'b1000: return 2'd3;
            default: return 2'd0;
        endcase
    endfunction

    // seeded standard normal, 64-bit LCG and Box-Muller
    function automatic real uniform();
        random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(random_state[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real q_gain();
        return 1.0 + q_gain_error + trim_step * (real'(trim) - 8.0);
    endfunction

    // integrate the steered current since the last event
    task automatic advance();
        real now, span, current, charge, total, sigma, decay, target, slope;
        real step [4];
        now = $realtime;
        span = (now - last_time) * 1e-9;
        for (int k = 0; k < 4; k++)
            step[k] = 0.0;
        if (span > 0) begin
            total = cf_farad + cr_farad;

            // transconductor current with its input noise
            current = gm_siemens * (last_vin + gm_a3 * last_vin * last_vin * last_vin);
            charge = current * span + gm_siemens * gm_noise * $sqrt(span / 2.0) * normal();

            // steering, half of the differential current on each side
            if (i_phase[0]) begin
                step[I_PLUS] += 0.5 * steer_share * charge;
                step[I_MINUS] -= 0.5 * steer_share * charge;
            end
            if (i_phase[1]) begin
                step[I_MINUS] += 0.5 * steer_share * charge;
                step[I_PLUS] -= 0.5 * steer_share * charge;
            end
            if (q_phase[0]) begin
                step[Q_PLUS] += 0.5 * steer_share * q_gain() * charge;
                step[Q_MINUS] -= 0.5 * steer_share * q_gain() * charge;
            end
            if (q_phase[1]) begin
                step[Q_MINUS] += 0.5 * steer_share * q_gain() * charge;
                step[Q_PLUS] -= 0.5 * steer_share * q_gain() * charge;
            end

            // opamp noise into the dump path, half of the time on average
            sigma = opamp_noise / dump_ohm * $sqrt(span / 4.0);
            for (int k = 0; k < 4; k++)
                step[k] += sigma * normal();

            // outputs follow the state through one pole, exact for a linear ramp
            decay = (opamp_tau_ns > 0) ? $exp(-(now - last_time) / opamp_tau_ns) : 0.0;
            for (int k = 0; k < 4; k++) begin
                target = across[k] + step[k] / total;
                slope = (target - across[k]) / (now - last_time);
                output_v[k] = target - slope * opamp_tau_ns
                              + (output_v[k] - across[k] + slope * opamp_tau_ns) * decay;
                across[k] = target;
            end
        end
        last_time = now;
        publish();
    endtask

    // finite gain leaves the summing node at -out/A
    task automatic publish();
        real scale;
        scale = opamp_gain / (1.0 + opamp_gain);
        out_i = scale * (output_v[I_PLUS] - output_v[I_MINUS]);
        out_q = scale * (output_v[Q_PLUS] - output_v[Q_MINUS]);
    endtask

    // share charge with the capacitor from the previous place in the ring
    function automatic int ring(input int position);
        case (position % 4)
            0: return I_PLUS;
            1: return Q_MINUS;
            2: return I_MINUS;
            default: return Q_PLUS;
        endcase
    endfunction

    task automatic rotate_once();
        real previous [4];
        real total, sigma;
        int integrator, incoming;
        total = cf_farad + cr_farad;
        sigma = $sqrt(2.0 * BOLTZMANN * (temperature_c + 273.15) * cr_farad) / total;
        for (int k = 0; k < 4; k++)
            previous[k] = across[k];
        for (int position = 0; position < 4; position++) begin
            integrator = ring(position);
            incoming = ring(position + 3);
            across[integrator] = (cf_farad * previous[integrator] + cr_farad * previous[incoming]) / total
                                 + sigma * normal();
        end
    endtask

    // events
    always @(vin) if (ready) begin
        advance();
        last_vin = vin;
    end

    // A negative skew moves the I edges instead, because a delay cannot be negative.
    always @(ph) if (ready) begin
        i_next <= #(q_skew_ps < 0 ? -q_skew_ps * 1e-3 : 0.0) {ph[2], ph[0]};
        q_next <= #(q_skew_ps > 0 ? q_skew_ps * 1e-3 : 0.0) {ph[3], ph[1]};
    end

    // close the segment on the old steering, then switch
    always @(i_next or q_next) if (ready) begin
        advance();
        i_phase = i_next;
        q_phase = q_next;
    end

    logic [1:0] rot_new;
    int rot_steps;

    always @(rot) if (ready) begin
        rot_new = one_hot_index(rot);
        rot_steps = (int'(rot_new) - int'(rot_index) + 4) % 4;
        rot_index = rot_new;
        #(rotation_make_ns);
        advance();
        repeat (rot_steps) rotate_once();
        publish();
    end

endmodule
