`timescale 1ns/1ps

module lufba_seq_tb;

    // the hold that the sequencer must give; the RTL is instantiated with its own default
    localparam int HOLD = 16;
    localparam realtime PERIOD = 30517.578ns;
    localparam real VREF = 0.9;
    localparam real OFFSET = 0.3;
    localparam real BAND = 0.02;
    localparam real HELD = 1e-3;
    localparam int TRACE = 20000;
    localparam realtime TRACE_STEP = 10us;
    localparam int SHOWN = 100;

    logic clk = 0;
    logic rst_n;
    logic en = 0;
    logic pd;
    logic fs;
    logic [3:0] code = 0;
    real vin = VREF + OFFSET;
    real vref = VREF;
    real vout;

    lufba_seq sequencer (.clk, .rst_n, .en, .pd, .fs);
    // pd and fs reach the model through these, so a case can make them unknown without touching the sequencer
    bit pd_unknown = 0;
    bit fs_unknown = 0;
    lufba_amp amplifier (.vin, .vref, .vout, .code, .pd(pd_unknown ? 1'bx : pd), .fs(fs_unknown ? 1'bz : fs));

    int failures = 0;
    int sequence_checks = 0;
    int latency_checks = 0;
    int hold_checks = 0;
    int order_checks = 0;
    int off_checks = 0;
    int reset_checks = 0;
    int powerdown_checks = 0;
    int settle_checks = 0;
    int gain_checks = 0;
    int unknown_checks = 0;

    function automatic void fail(input string reason);
        failures++;
        if (failures <= SHOWN) begin
            $display("%t  %s", $realtime, reason);
        end
    endfunction

    function automatic real magnitude(input real value);
        return value < 0 ? -value : value;
    endfunction

    // an unknown model output reads NaN, which fails every comparison, so limits are checked as !(x <= limit)
    function automatic bit known(input real value);
        return value == value;
    endfunction

    // clock, never stopped
    always #(PERIOD / 2) clk = ~clk;

    int edges = 0;
    always @(posedge clk) edges++;

    // expected outputs

    // en as the synchroniser samples it, newest in bit 0
    logic [HOLD + 2:0] samples = '0;
    bit reset_seen = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            samples = '0;
            reset_seen = 1;
        end else begin
            samples = {samples[HOLD + 1:0], en};
        end
    end

    // pd follows en two edges late, and fs falls once en has been seen high on HOLD + 1 edges in a row
    always @(negedge clk) begin
        logic expected_pd;
        logic expected_fs;

        if (reset_seen) begin
            expected_pd = !samples[2];
            expected_fs = !(&samples[HOLD + 2:2]);
            sequence_checks++;
            if (pd !== expected_pd || fs !== expected_fs) begin
                fail($sformatf("pd, fs = %b, %b after clock edge %0d, expected %b, %b from en sampled %b",
                    pd, fs, edges, expected_pd, expected_fs, samples));
            end
        end
    end

    // synchroniser latency

    int start_edges = 0;
    realtime start_time = 0;
    int stop_edges = 0;
    int pd_fall_edges = 0;
    realtime pd_fall_time = 0;
    realtime pd_rise_time = 0;

    // an enable counts from whichever of en and rst_n rises last
    always @(posedge en or posedge rst_n) begin
        if (en === 1'b1 && rst_n === 1'b1) begin
            start_edges = edges;
            start_time = $realtime;
        end
    end

    always @(negedge en) begin
        stop_edges = edges;
    end

    always @(negedge pd) begin
        pd_fall_edges = edges;
        pd_fall_time = $realtime;
        latency_checks++;
        if (edges - start_edges != 3) begin
            fail($sformatf("pd fell on clock edge %0d after en rose, expected the third", edges - start_edges));
        end
        if ($realtime - start_time <= 2 * PERIOD || $realtime - start_time > 3 * PERIOD + 1ps) begin
            fail($sformatf("pd fell %.3f clock periods after en rose, expected more than 2 and at most 3",
                ($realtime - start_time) / PERIOD));
        end
    end

    // hold count and order

    always @(negedge fs) begin
        hold_checks++;
        if (pd !== 1'b0 || pd_fall_time >= $realtime) begin
            fail("fs fell before pd");
        end else if (edges - pd_fall_edges != HOLD) begin
            fail($sformatf("fs fell %0d clock edges after pd, expected %0d", edges - pd_fall_edges, HOLD));
        end
    end

    always @(negedge pd) begin
        #1ps;
        order_checks++;
        if (fs !== 1'b1) begin
            fail("fs fell together with pd");
        end
    end

    always @(pd or fs) begin
        #1ps;
        if (reset_seen) begin
            order_checks++;
            if (pd === 1'b1 && fs !== 1'b1) begin
                fail("pd high while fs low");
            end
        end
    end

    // return to power-down

    always @(posedge pd) begin
        pd_rise_time = $realtime;
        if (rst_n === 1'b1) begin
            off_checks++;
            if (edges - stop_edges != 3) begin
                fail($sformatf("pd rose on clock edge %0d after en fell, expected the third", edges - stop_edges));
            end
        end
    end

    always @(negedge rst_n) begin
        #1ps;
        reset_checks++;
        if (pd !== 1'b1 || fs !== 1'b1) begin
            fail($sformatf("pd, fs = %b, %b just after rst_n fell, expected 1, 1", pd, fs));
        end
    end

    // output held at vref in power-down
    always @(negedge clk) begin
        if (pd === 1'b1 && $realtime - pd_rise_time >= PERIOD) begin
            powerdown_checks++;
            if (!(magnitude(vout - vref) <= HELD)) begin
                fail($sformatf("vout %.4f V in power-down, vref %.4f V", vout, vref));
            end
        end
    end

    // stimulus

    // en changes a phase (share of a period) after the count-th rising edge from now; phase 0 is
    // launched by that edge, as a flop on the same clock would, so the edge itself still sees the old level
    task automatic drive(input int count, input logic level, input real phase = 0.5);
        repeat (count) @(posedge clk);
        if (phase == 0) begin
            en <= level;
        end else begin
            #(phase * PERIOD) en = level;
        end
    endtask

    // en high on exactly the given number of rising edges
    task automatic pulse(input int sampled, input real phase = 0.5);
        drive(1, 1, phase);
        drive(sampled, 0, phase);
        repeat (8) @(posedge clk);
    endtask

    // a full window from enable, ended at the given edge after pd fell
    task automatic window(input int length, input real phase = 0.5);
        drive(1, 1, phase);
        @(negedge pd);
        drive(length, 0, phase);
        repeat (8) @(posedge clk);
    endtask

    real trace [0:TRACE];

    // from enable, the output stays within the band of its level 200 ms later from 2 ms on
    task automatic settle(input string name);
        real level;
        real worst;
        realtime settled;

        for (int i = 0; i <= TRACE; i++) begin
            trace[i] = vout;
            if (i < TRACE) begin
                #(TRACE_STEP);
            end
        end

        level = trace[TRACE];
        worst = 0;
        settled = 0;
        for (int i = 0; i <= TRACE; i++) begin
            if (!(magnitude(trace[i] - level) <= BAND)) begin
                settled = (i + 1) * TRACE_STEP;
            end
            if (i * TRACE_STEP >= 2ms && !(magnitude(trace[i] - level) <= worst)) begin
                worst = magnitude(trace[i] - level);
            end
        end

        settle_checks++;
        $display("%s: settled in %.3f ms, level %.4f V at 200 ms, at most %.2f mV from it after 2 ms",
            name, settled / 1ms, level, worst * 1e3);
        if (!(worst <= BAND)) begin
            fail($sformatf("%s: output %.2f mV from its 200 ms level after 2 ms", name, worst * 1e3));
        end
    endtask

    // 2 mV peak at 200 Hz on the input, gain read at the peaks of cycles 3 to 5
    task automatic tone(input string name);
        real base;
        real swing;
        real gain;
        int cycles;

        base = vin;
        swing = 0;
        cycles = 0;
        for (int i = 0; i < 25000; i++) begin
            vin = base + 2e-3 * $sin(2.0 * 3.141592653589793 * 200.0 * i * 1e-6);
            if (i >= 10000 && i % 5000 == 1250) begin
                swing += vout;
                cycles++;
            end
            if (i >= 10000 && i % 5000 == 3750) begin
                swing -= vout;
            end
            #1us;
        end
        vin = base;

        gain = swing / cycles / 4e-3;
        gain_checks++;
        $display("%s: gain %.3f at 200 Hz", name, gain);
        if (!(gain <= -9.5 && gain >= -10.5)) begin
            fail($sformatf("%s: gain %.3f at 200 Hz, expected -10", name, gain));
        end
    endtask

    // an x or z reaching the model in a running window makes vout unknown at once, and it stays unknown
    // after the input is known again until power-down stores vin; the next window runs known
    task automatic unknown_input(input string name, input int input_index);
        logic [3:0] saved;

        saved = code;
        drive(1, 1);
        @(negedge fs);
        #1ms;
        unknown_checks++;
        if (!known(vout)) begin
            fail($sformatf("%s: vout unknown before the case", name));
        end
        case (input_index)
            0: code = 4'b1x01;
            1: code = 4'bzzzz;
            2: pd_unknown = 1;
            default: fs_unknown = 1;
        endcase
        #5us;
        if (known(vout)) begin
            fail($sformatf("%s: vout %.4f V, expected unknown", name, vout));
        end
        code = saved;
        pd_unknown = 0;
        fs_unknown = 0;
        #1ms;
        if (known(vout)) begin
            fail($sformatf("%s: vout %.4f V 1 ms after the input is known again, expected unknown", name, vout));
        end
        drive(1, 0);
        @(posedge pd);
        #(2 * PERIOD);
        if (!(magnitude(vout - vref) <= HELD)) begin
            fail($sformatf("%s: vout %.4f V in power-down after the case, vref %.4f V", name, vout, vref));
        end
        drive(1, 1);
        @(negedge fs);
        #1ms;
        if (!(magnitude(vout - vref) <= BAND)) begin
            fail($sformatf("%s: vout %.4f V 1 ms into the next window, vref %.4f V", name, vout, vref));
        end
        drive(1, 0);
        repeat (8) @(posedge clk);
    endtask

    initial begin
        real phases [0:6];

        $timeformat(-3, 6, " ms", 14);
        phases = '{0.0, 1ps / PERIOD, 0.1, 0.25, 0.5, 0.75, 1.0 - 1ps / PERIOD};

        // reset falls from unknown, as at power-up
        #2us rst_n = 0;
        #98us rst_n = 1;
        repeat (4) @(posedge clk);

        // enable at several phases of the clock, power-down at the same phase
        for (int i = 0; i < 7; i++) begin
            window(HOLD + 8, phases[i]);
        end

        // pulses between two edges and across one
        @(posedge clk);
        #(0.3 * PERIOD) en = 1;
        #(0.4 * PERIOD) en = 0;
        repeat (8) @(posedge clk);
        @(posedge clk);
        #(0.8 * PERIOD) en = 1;
        #(0.4 * PERIOD) en = 0;
        repeat (8) @(posedge clk);

        // pulses shorter than the hold and around it
        pulse(1);
        pulse(2);
        pulse(3);
        pulse(5);
        pulse(HOLD - 1);
        pulse(HOLD);
        pulse(HOLD + 1);
        pulse(HOLD + 2);

        // en dropped within the hold between two edges, never sampled
        drive(1, 1);
        @(negedge pd);
        repeat (8) @(posedge clk);
        #(0.3 * PERIOD) en = 0;
        #(0.4 * PERIOD) en = 1;
        drive(HOLD, 0);
        repeat (8) @(posedge clk);

        // en dropped within the hold for one and for four edges, then raised again
        for (int dropped = 1; dropped <= 4; dropped += 3) begin
            drive(1, 1);
            @(negedge pd);
            drive(8, 0);
            drive(dropped, 1);
            @(negedge pd);
            drive(HOLD + 4, 0);
            repeat (8) @(posedge clk);
        end

        // en low on the last edge of the hold, then on the first edge after it
        for (int late = 13; late <= 14; late++) begin
            drive(1, 1);
            @(negedge pd);
            drive(late, 0);
            drive(1, 1);
            @(negedge pd);
            drive(HOLD + 4, 0);
            repeat (8) @(posedge clk);
        end

        // reset within the hold, released with en high
        drive(1, 1);
        @(negedge pd);
        repeat (8) @(posedge clk);
        #(0.3 * PERIOD) rst_n = 0;
        repeat (3) @(posedge clk);
        #(0.6 * PERIOD) rst_n = 1;
        @(negedge pd);
        drive(HOLD + 4, 0);
        repeat (8) @(posedge clk);

        // reset while running, released with en low
        drive(1, 1);
        @(negedge fs);
        repeat (4) @(posedge clk);
        #(0.5 * PERIOD) rst_n = 0;
        #(0.2 * PERIOD) en = 0;
        repeat (2) @(posedge clk);
        #(0.5 * PERIOD) rst_n = 1;
        repeat (8) @(posedge clk);

        // reset shorter than a period while running
        drive(1, 1);
        @(negedge fs);
        repeat (4) @(posedge clk);
        #(0.2 * PERIOD) rst_n = 0;
        #(0.4 * PERIOD) rst_n = 1;
        @(negedge pd);
        drive(HOLD + 4, 0);
        repeat (8) @(posedge clk);

        // amplifier windows, the offset held through power-down
        drive(1, 1);
        settle("code 0, +300 mV offset");
        tone("code 0");
        drive(1, 0);
        repeat (8) @(posedge clk);

        // the offset of the other sign, stepped in power-down
        vin = VREF - OFFSET;
        #5ms;
        drive(1, 1);
        settle("code 0, -300 mV offset stepped in power-down");
        drive(1, 0);
        repeat (8) @(posedge clk);

        // the offset swapped within a window, so the output is driven to its limit
        drive(1, 1);
        #20ms vin = VREF + OFFSET;
        #10ms;
        drive(1, 0);
        #5ms;
        drive(1, 1);
        settle("code 0, window after a 600 mV step");
        drive(1, 0);
        repeat (8) @(posedge clk);

        // reset within a window with the output at its limit
        drive(1, 1);
        #20ms vin = VREF - OFFSET;
        #10ms;
        @(posedge clk);
        #(0.5 * PERIOD) rst_n = 0;
        repeat (3) @(posedge clk);
        #(0.5 * PERIOD) rst_n = 1;
        settle("code 0, window after rst_n with the output at its limit");
        drive(1, 0);
        repeat (8) @(posedge clk);

        // fastest high-pass code
        code = 15;
        vin = VREF + OFFSET;
        #5ms;
        drive(1, 1);
        settle("code 15, +300 mV offset");
        drive(1, 0);
        repeat (8) @(posedge clk);

        // unknown code, pd and fs in a running window
        unknown_input("x on code", 0);
        unknown_input("z on code", 1);
        unknown_input("x on pd", 2);
        unknown_input("z on fs", 3);

        // a model step longer than its output time constant, refused by the run of lufba_amp_step_tb
        if (!$test$plusargs("step_refused")) begin
            fail("a model STEP longer than tau_l was not shown refused (no +step_refused)");
        end

        // every check must have run
        if (sequence_checks == 0) fail("no clock edge was checked");
        if (latency_checks == 0) fail("no pd fall was checked");
        if (hold_checks == 0) fail("no fs fall was checked");
        if (order_checks == 0) fail("no output change was checked");
        if (off_checks == 0) fail("no return to power-down was checked");
        if (reset_checks == 0) fail("no reset was checked");
        if (powerdown_checks == 0) fail("no power-down output was checked");
        if (settle_checks != 5) fail($sformatf("%0d settling windows of 5 checked", settle_checks));
        if (gain_checks != 1) fail("the gain was not checked");
        if (unknown_checks != 4) fail($sformatf("%0d unknown-input cases of 4 checked", unknown_checks));

        $display("checks: %0d edges, %0d pd falls, %0d fs falls, %0d orders, %0d returns, %0d resets, %0d power-down outputs",
            sequence_checks, latency_checks, hold_checks, order_checks, off_checks, reset_checks, powerdown_checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a stalled stimulus is a failure too
    initial begin
        #3s;
        fail("the stimulus stalled");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
