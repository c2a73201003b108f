`timescale 1ns / 1ps

module model_tb #(
    parameter real STEP = 50e-9
);

    // sequencer times of the transistor benches, and the arbiter stand-in
    localparam real BIAS_AT = 30e-6;
    localparam real BOOST_END = 70e-6;
    localparam real ARMED_AT = 180e-6;
    localparam real LIGHT_AT = 200e-6;
    localparam real ACK_DELAY = 100e-9;
    localparam real ACK_HOLD = 60e-6;
    localparam real LN_CONTRAST = 1.6094379124341003;  // ln 5

    logic bias_en = 1'b0;
    logic boost = 1'b0;
    logic hold = 1'b1;
    logic ack = 1'b0;
    logic req_on;
    logic req_off;
    real  light;

    event_channel_model #(.STEP(STEP)) dut (
        .bias_en(bias_en), .boost(boost), .hold(hold), .ack(ack), .light(light),
        .req_on(req_on), .req_off(req_off)
    );

    string stimulus;
    string path;
    real rate;
    real offset;
    real stop_time;
    int periods;
    int handle;
    real now;
    real request_fell;
    real request_rose;
    real previous_time;
    real previous_light;
    real previous_vd;
    real previous_cmp_on;
    real previous_cmp_off;
    logic [3:0] state;
    logic [3:0] previous_state;
    bit previous_written;
    int steps;

    // light of the triangle, offset along its rising edge from the bottom
    function automatic real triangle(input real when);
        real period;
        real position;
        period = 2.0 * LN_CONTRAST / rate;
        position = offset / rate + (when - LIGHT_AT);
        position = position - period * $floor(position / period);
        if (position < period / 2.0) return -LN_CONTRAST / 2.0 + rate * position;
        return LN_CONTRAST / 2.0 - rate * (position - period / 2.0);
    endfunction

    function automatic real stimulus_light(input real when);
        if (stimulus == "ramp") begin
            if (when < LIGHT_AT) return -1.2;
            if (when < LIGHT_AT + 2.6 / rate) return -1.2 + rate * (when - LIGHT_AT);
            return 1.4;
        end
        if (when < LIGHT_AT) return triangle(LIGHT_AT);
        return triangle(when);
    endfunction

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: +stimulus=ramp|triangle is not given");
        if (stimulus != "ramp" && stimulus != "triangle") $fatal(1, "model_tb: unknown stimulus %s", stimulus);
        if (!$value$plusargs("rate=%f", rate) || rate <= 0) $fatal(1, "model_tb: +rate=PER_SECOND is not given");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: +out=FILE is not given");
        offset = 0.0;
        periods = 0;
        if (stimulus == "triangle") begin
            if (!$value$plusargs("offset=%f", offset)) $fatal(1, "model_tb: +offset=LN_INTENSITY is not given");
            if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "model_tb: +periods=N is not given");
            stop_time = LIGHT_AT + periods * 2.0 * LN_CONTRAST / rate;
        end else begin
            stop_time = LIGHT_AT + 2.7 / rate;
        end
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "model_tb: cannot write %s", path);
        light = stimulus_light(0.0);
        request_fell = -1.0;
        request_rose = -1.0;
        steps = 0;
        $fwrite(handle, "time lnip vdd req_on req_off ack vd cmp_on cmp_off\n");
    end

    task automatic write_row(input real when, input real level, input real vd, input real cmp_on, input real cmp_off,
                             input logic [3:0] bits);
        $fwrite(handle, "%.9e %.9e %.6f %0d %0d %0d %.9e %.6f %.6f\n", when, level, dut.vdd,
                bits[3], bits[2], bits[1], vd, cmp_on, cmp_off);
    endtask

    // sequencer outputs and light, on the model's step
    always #(STEP * 1e9) begin
        now = $realtime * 1e-9;
        bias_en = now >= BIAS_AT;
        boost = now >= BIAS_AT && now < BOOST_END;
        hold = now < ARMED_AT;
        light = stimulus_light(now);

        // arbiter stand-in
        if ((req_on || req_off) && request_rose < 0) request_rose = now;
        if (!(req_on || req_off)) request_rose = -1.0;
        if (request_rose >= 0 && now - request_rose >= ACK_DELAY) ack = 1'b1;
        if (ack && !(req_on || req_off) && request_fell < 0) request_fell = now;
        if (ack && request_fell >= 0 && now - request_fell >= ACK_HOLD) begin
            ack = 1'b0;
            request_fell = -1.0;
        end

        // rows every microsecond and on each side of every edge
        state = {req_on, req_off, ack, dut.cmp_on > 0.0 || dut.cmp_off < dut.vdd};
        if (steps > 0 && state != previous_state && !previous_written)
            write_row(previous_time, previous_light, previous_vd, previous_cmp_on, previous_cmp_off, previous_state);
        previous_written = steps % 20 == 0 || state != previous_state || now >= stop_time;
        if (previous_written) write_row(now, light, dut.vd, dut.cmp_on, dut.cmp_off, state);
        previous_time = now;
        previous_light = light;
        previous_vd = dut.vd;
        previous_cmp_on = dut.cmp_on;
        previous_cmp_off = dut.cmp_off;
        previous_state = state;
        steps++;
        if (now >= stop_time) begin
            $fclose(handle);
            $finish;
        end
    end

endmodule
