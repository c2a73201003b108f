`timescale 1ns / 1ps

module wake_sequencer_tb;

    // counts of the wake-up, kept apart from the RTL's defaults
    localparam int SYNC_CYCLES = 2;
    localparam int BOOST_CYCLES = 4;
    localparam int SETTLE_CYCLES = 11;
    localparam int ARMED_EDGE = SYNC_CYCLES + BOOST_CYCLES + SETTLE_CYCLES;

    // bench clock of 100 kHz, times in ns
    localparam real PERIOD = 10_000.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real SETTLE_CHECK = 1.0;

    // arbiter stand-in and light steps
    localparam real ACK_DELAY = 100.0;
    localparam real ACK_HOLD = 60_000.0;
    localparam real REQUEST_WITHIN = 300_000.0;
    localparam real WITHDRAW_WITHIN = 1_000.0;
    localparam real QUIET = 200_000.0;
    localparam real POLL = 100.0;
    localparam real LIGHT_STEP = 0.5;

    logic clk;
    logic en;
    logic ack;
    real  light;
    logic bias_en;
    logic boost;
    logic hold;
    logic armed;
    logic req_on;
    logic req_off;

    wake_sequencer dut (
        .clk(clk), .en(en), .bias_en(bias_en), .boost(boost), .hold(hold), .armed(armed)
    );

    event_channel_model pixel (
        .bias_en(bias_en), .boost(boost), .hold(hold), .ack(ack), .light(light),
        .req_on(req_on), .req_off(req_off)
    );

    int failures = 0;
    int state_checks = 0;
    int edge_checks = 0;
    int gate_cycles = 0;
    int handshake_checks = 0;
    int cycles = 0;
    int unknown_outputs = 0;

    // clock falls since en rose, and the times of the last edges
    int edges = 0;
    realtime clock_fall_time = -1.0;
    realtime enable_fall_time = -1.0;
    realtime armed_time = -1.0;
    bit enable_seen_low = 1'b0;
    int bias_rise_edge;
    int boost_rise_edge;
    int boost_fall_edge;
    int armed_rise_edge;
    int on_requests = 0;
    int off_requests = 0;

    task automatic fail(input string message);
        failures++;
        $display("fail at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    task automatic expect_bit(input string name, input logic value, input logic wanted, input string where);
        state_checks++;
        if (value !== wanted) fail($sformatf("%s is %b, %b expected %s (edge %0d)", name, value, wanted, where, edges));
    endtask

    // state that the sequencer must show at this moment
    task automatic check_state(input string where);
        logic want_bias;
        logic want_boost;
        logic want_armed;
        if (!enable_seen_low) return;
        want_bias = en === 1'b1 && edges >= SYNC_CYCLES;
        want_boost = want_bias && edges < SYNC_CYCLES + BOOST_CYCLES;
        want_armed = en === 1'b1 && edges >= ARMED_EDGE;
        expect_bit("bias_en", bias_en, want_bias, where);
        expect_bit("boost", boost, want_boost, where);
        expect_bit("armed", armed, want_armed, where);
        expect_bit("hold", hold, !want_armed, where);
    endtask

    // clock
    initial begin
        clk = 1'b0;
        forever begin
            #(HALF) clk = 1'b1;
            #(HALF);
            clock_fall_time = $realtime;
            if (en === 1'b1) edges++;
            clk = 1'b0;
        end
    end

    // unknown outputs, once a cycle from en's first low edge
    always @(posedge clk) begin
        if (enable_seen_low) begin
            cycles++;
            unknown_outputs += $isunknown(bias_en) + $isunknown(boost) + $isunknown(hold) + $isunknown(armed);
            if (en !== 1'b1 || armed === 1'b1) gate_cycles++;
        end
        check_state("in mid cycle");
    end

    always @(negedge clk) begin
        #(SETTLE_CHECK);
        check_state("after the clock fell");
    end

    always @(negedge en) begin
        enable_fall_time = $realtime;
        enable_seen_low = 1'b1;
        #(SETTLE_CHECK);
        check_state("after en fell");
    end

    // outputs move only on a clock fall or when en falls
    always @(bias_en or boost or hold or armed) begin
        if (enable_seen_low && $realtime != clock_fall_time && $realtime != enable_fall_time)
            fail($sformatf("outputs moved between clock edges to bias_en %b boost %b hold %b armed %b",
                           bias_en, boost, hold, armed));
    end

    // edges of the wake-up, counted in clock falls
    always @(posedge bias_en) begin
        bias_rise_edge = edges;
        edge_checks++;
        if (edges != SYNC_CYCLES) fail($sformatf("bias_en rose on clock fall %0d, %0d expected", edges, SYNC_CYCLES));
    end

    always @(posedge boost) begin
        boost_rise_edge = edges;
        edge_checks++;
        if (edges != SYNC_CYCLES) fail($sformatf("boost rose on clock fall %0d, %0d expected", edges, SYNC_CYCLES));
    end

    always @(negedge boost) begin
        if (en === 1'b1) begin
            boost_fall_edge = edges;
            edge_checks++;
            if (edges - boost_rise_edge != BOOST_CYCLES)
                fail($sformatf("boost high for %0d cycles, %0d expected", edges - boost_rise_edge, BOOST_CYCLES));
        end
    end

    always @(posedge armed) begin
        armed_time = $realtime;
        armed_rise_edge = edges;
        edge_checks++;
        if (edges - boost_fall_edge != SETTLE_CYCLES || boost_fall_edge < 0)
            fail($sformatf("armed rose %0d cycles after boost fell, %0d expected", edges - boost_fall_edge, SETTLE_CYCLES));
    end

    always @(negedge hold) begin
        edge_checks++;
        if (edges != ARMED_EDGE || en !== 1'b1)
            fail($sformatf("hold fell on clock fall %0d, %0d expected", edges, ARMED_EDGE));
    end

    // clock gate
    always @(dut.gated_clock) begin
        if (armed === 1'b1 && $realtime != armed_time) fail("the gated clock moved after armed");
        if (enable_seen_low && en !== 1'b1 && $realtime != enable_fall_time) fail("the gated clock moved while en is low");
    end

    // requests
    always @(posedge req_on) begin
        on_requests++;
        if (armed !== 1'b1) fail("req_on rose before armed");
    end

    always @(posedge req_off) begin
        off_requests++;
        if (armed !== 1'b1) fail("req_off rose before armed");
    end

    // stimulus steps
    task automatic raise_enable(input bit clock_high);
        @(negedge clk);
        #(clock_high ? HALF + HALF / 2.0 : HALF / 2.0);
        edges = 0;
        bias_rise_edge = -1;
        boost_rise_edge = -1;
        boost_fall_edge = -1;
        armed_rise_edge = -1;
        en = 1'b1;
    endtask

    // en falls after the given number of clock falls, in the low or the high half of the clock
    task automatic drop_enable(input int after_edges, input bit clock_high);
        realtime offset;
        offset = clock_high ? HALF + HALF / 2.0 : HALF / 2.0;
        while (edges < after_edges) @(negedge clk);
        if (clock_fall_time + offset <= $realtime) @(negedge clk);
        #(clock_fall_time + offset - $realtime);
        en = 1'b0;
    endtask

    task automatic run_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic check_wakeup_counts;
        edge_checks++;
        if (bias_rise_edge != SYNC_CYCLES || boost_fall_edge - boost_rise_edge != BOOST_CYCLES
            || armed_rise_edge - boost_fall_edge != SETTLE_CYCLES)
            fail($sformatf("wake-up edges: bias_en %0d, boost %0d to %0d, armed %0d", bias_rise_edge, boost_rise_edge,
                           boost_fall_edge, armed_rise_edge));
    endtask

    // one handshake: the request within its window, ack after ACK_DELAY, the request
    // withdrawn at once, and ack dropped ACK_HOLD later
    task automatic handshake(input bit on_event);
        int polls;
        logic request;
        realtime acknowledged;
        string sign;
        string direction;

        sign = "OFF";
        direction = "down";
        if (on_event) begin
            sign = "ON";
            direction = "up";
        end

        on_requests = 0;
        off_requests = 0;
        light = light + (on_event ? LIGHT_STEP : -LIGHT_STEP);
        polls = 0;
        request = 1'b0;
        while (!request && polls * POLL < REQUEST_WITHIN) begin
            #(POLL);
            polls++;
            request = on_event ? req_on : req_off;
        end
        handshake_checks++;
        if (!request) begin
            fail($sformatf("no %s request within %0.0f us of the light step", sign, REQUEST_WITHIN / 1000.0));
            return;
        end

        $display("%s request %0.1f us after the light step", sign, polls * POLL / 1000.0);
        #(ACK_DELAY);
        ack = 1'b1;
        acknowledged = $realtime;
        while ((req_on || req_off) && $realtime - acknowledged < WITHDRAW_WITHIN) #(POLL);
        handshake_checks++;
        if (req_on !== 1'b0 || req_off !== 1'b0) fail("request not withdrawn after ack");
        #(ACK_HOLD);
        ack = 1'b0;
        #(QUIET);

        handshake_checks += 2;
        if (on_requests != (on_event ? 1 : 0)) fail($sformatf("%0d ON requests for a step %s", on_requests, direction));
        if (off_requests != (on_event ? 0 : 1)) fail($sformatf("%0d OFF requests for a step %s", off_requests, direction));
    endtask

    initial begin
        ack = 1'b0;
        light = 0.0;

        // flops start unknown while the supply ramps, then en is held low
        #(1000.0);
        en = 1'b0;
        run_cycles(3);

        // en falls after each clock fall of the wake-up, and after armed
        for (int falls = 0; falls <= ARMED_EDGE + 3; falls++) begin
            if (falls > ARMED_EDGE && falls < ARMED_EDGE + 3) continue;
            raise_enable(falls % 2);
            drop_enable(falls, (falls / 2 + 1) % 2);
            run_cycles(2);
        end

        // clean wake-up, gate closed at armed, then an ON and an OFF event
        raise_enable(1'b0);
        while (armed !== 1'b1 && edges < ARMED_EDGE + 2) @(negedge clk);
        check_wakeup_counts();
        run_cycles(5);
        handshake(1'b1);
        handshake(1'b0);
        drop_enable(0, 1'b1);
        run_cycles(3);

        $display("state_checks = %0d", state_checks);
        $display("edge_checks = %0d", edge_checks);
        $display("gate_cycles = %0d", gate_cycles);
        $display("handshake_checks = %0d", handshake_checks);
        $display("checks = %0d", state_checks + edge_checks + gate_cycles + handshake_checks);
        $display("cycles = %0d", cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
