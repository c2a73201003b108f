`timescale 1ns / 1ps

module event_channel_model #(
    parameter real STEP = 50e-9
) (
    input  logic bias_en,
    input  logic boost,
    input  logic hold,
    input  logic ack,
    input  real  light,
    output logic req_on,
    output logic req_off
);

    localparam real K_OVER_Q = 8.617333e-5;

    // i_pr is eight splitter units during boost against one after it
    localparam real BOOST_RATIO = 8.0;

    // corner parameters, read from the block simulations' file
    real temperature;
    real vdd;
    real vsf_1n;
    real front_ratio;
    real front_tau;
    real balance;
    real gain;
    real amp_tau;
    real kick;
    real leak;
    real n_on;
    real n_off;
    real kappa_on;
    real kappa_off;
    real cmp_tau_on;
    real cmp_tau_off;
    real request_delay_on;
    real request_delay_off;

    // state
    real u_t;
    real vsf;
    real vsf_reference;
    real drift;
    real vd;
    real seen_on;
    real seen_off;
    real cmp_on;
    real cmp_off;
    real trip_on;
    real trip_off;
    real on_age;
    real off_age;
    logic in_reset;

    // parameter file
    localparam int PARAMETERS = 18;
    function automatic string parameter_name(input int index);
        case (index)
            0: return "temperature";
            1: return "vdd";
            2: return "vsf_1n";
            3: return "front_ratio";
            4: return "front_tau";
            5: return "balance";
            6: return "gain";
            7: return "amp_tau";
            8: return "kick";
            9: return "leak";
            10: return "n_on";
            11: return "n_off";
            12: return "kappa_on";
            13: return "kappa_off";
            14: return "cmp_tau_on";
            15: return "cmp_tau_off";
            16: return "request_delay_on";
            17: return "request_delay_off";
            default: return "";
        endcase
    endfunction

    task automatic read_parameters;
        string path;
        string line;
        string name;
        real value;
        real values [PARAMETERS];
        bit found [PARAMETERS];
        int handle;
        int count;
        int index;

        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: +model_params=FILE is not given");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: cannot open %s", path);
        for (index = 0; index < PARAMETERS; index++) found[index] = 1'b0;
        // lines of a name and a value, and comments from #
        while ($fgets(line, handle)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "model: %s: unreadable line %s", path, line);
            for (index = 0; index < PARAMETERS && parameter_name(index) != name; index++);
            if (index == PARAMETERS) $fatal(1, "model: %s: unknown parameter %s", path, name);
            if (found[index]) $fatal(1, "model: %s: %s given twice", path, name);
            found[index] = 1'b1;
            values[index] = value;
        end
        $fclose(handle);
        for (index = 0; index < PARAMETERS; index++)
            if (!found[index]) $fatal(1, "model: %s: %s is missing", path, parameter_name(index));

        temperature = values[0];
        vdd = values[1];
        vsf_1n = values[2];
        front_ratio = values[3];
        front_tau = values[4];
        balance = values[5];
        gain = values[6];
        amp_tau = values[7];
        kick = values[8];
        leak = values[9];
        n_on = values[10];
        n_off = values[11];
        kappa_on = values[12];
        kappa_off = values[13];
        cmp_tau_on = values[14];
        cmp_tau_off = values[15];
        request_delay_on = values[16];
        request_delay_off = values[17];
        if (front_tau <= 0 || amp_tau <= 0 || cmp_tau_on <= 0 || cmp_tau_off <= 0 || n_on <= 1 || n_off <= 1
            || kappa_on <= 0 || kappa_off <= 0 || gain <= 0 || front_ratio <= 0)
            $fatal(1, "model: %s: a lag, ratio, slope or gain out of range", path);
    endtask

    function automatic real approach(input real present, input real target, input real tau);
        return target + (present - target) * $exp(-STEP / tau);
    endfunction

    initial begin
        read_parameters();
        u_t = K_OVER_Q * (temperature + 273.15);
        trip_on = u_t / kappa_on * $ln(n_on);
        trip_off = u_t / kappa_off * $ln(n_off);
        vsf = 0.0;
        vsf_reference = 0.0;
        drift = 0.0;
        vd = vdd;
        seen_on = 0.0;
        seen_off = 0.0;
        cmp_on = 0.0;
        cmp_off = vdd;
        on_age = 0.0;
        off_age = 0.0;
        req_on = 1'b0;
        req_off = 1'b0;
        forever begin
            #(STEP * 1e9);
            update();
        end
    end

    task automatic update;
        real settle;

        // photoreceptor and follower
        // vsf = vsf_1n + (kappa_sf / kappa_fb) u_t ln(i / 1 nA), behind the loop's lag, which
        // c_vp at i_pr sets while the vp pole dominates, so it does not follow the light
        settle = front_tau / (boost ? BOOST_RATIO : 1.0);
        vsf = approach(vsf, bias_en ? vsf_1n + front_ratio * u_t * light : 0.0, settle);

        // differencing amplifier
        // in reset vd sits at balance and vsf is remembered; after release vd approaches
        // balance + kick - (c1/c2) (vsf - vsf_reference) + leak t behind its own lag, the kick
        // being the switch's charge, which lands on vr as the switch opens
        in_reset = hold || ack || !bias_en;
        if (in_reset) begin
            vsf_reference = vsf;
            drift = 0.0;
            vd = bias_en ? balance : vdd;
            seen_on = 0.0;
            seen_off = 0.0;
        end else begin
            drift = drift + leak * STEP;
            vd = approach(vd, balance + kick - gain * (vsf - vsf_reference) + drift, amp_tau);
            seen_on = approach(seen_on, vd - balance, cmp_tau_on);
            seen_off = approach(seen_off, vd - balance, cmp_tau_off);
        end

        // comparators
        // each trips at (u_t / kappa_c) ln n away from balance, behind its own lag
        cmp_on = (!in_reset && seen_on <= -trip_on) ? vdd : 0.0;
        cmp_off = (!in_reset && seen_off >= trip_off) ? 0.0 : vdd;

        // request latches
        // the first request blocks the other, and reset clears both
        on_age = cmp_on > 0.0 ? on_age + STEP : 0.0;
        off_age = cmp_off < vdd ? off_age + STEP : 0.0;
        if (in_reset) begin
            req_on = 1'b0;
            req_off = 1'b0;
        end else begin
            if (on_age >= request_delay_on && !req_off) req_on = 1'b1;
            if (off_age >= request_delay_off && !req_on) req_off = 1'b1;
        end
    endtask

endmodule
