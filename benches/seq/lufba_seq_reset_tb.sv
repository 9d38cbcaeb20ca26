`timescale 1ns/1ps

module lufba_seq_reset_harness #(
    parameter string NAME = "",
    parameter realtime CLOCK_START = 0ns,
    parameter bit ENABLE = 0
) (
    output int unknowns,
    output int points,
    output bit done
);

    localparam realtime PERIOD = 30517.578ns;
    localparam realtime RESET_ASSERT = 2us;
    localparam realtime RESET_RELEASE = 200us;
    localparam int EDGES_AFTER = 25;

    logic clk = 0;
    logic rst_n;
    logic en;
    logic pd;
    logic fs;

    lufba_seq dut (.clk, .rst_n, .en, .pd, .fs);

    task automatic check(input string point);
        points++;
        if ($isunknown(pd)) begin
            unknowns++;
            $display("%t %s: pd = %b %s", $realtime, NAME, pd, point);
        end
        if ($isunknown(fs)) begin
            unknowns++;
            $display("%t %s: fs = %b %s", $realtime, NAME, fs, point);
        end
        if ($isunknown(dut.state)) begin
            unknowns++;
            $display("%t %s: state = %b %s", $realtime, NAME, dut.state, point);
        end
        if ($isunknown(dut.sync)) begin
            unknowns++;
            $display("%t %s: sync = %b %s", $realtime, NAME, dut.sync, point);
        end
        if ($isunknown(dut.count)) begin
            unknowns++;
            $display("%t %s: count = %b %s", $realtime, NAME, dut.count, point);
        end
    endtask

    // clock
    initial begin
        #(CLOCK_START);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // reset falls from unknown, as at power-up, so the flops see an edge
    initial begin
        unknowns = 0;
        points = 0;
        done = 0;
        en = ENABLE;
        #(RESET_ASSERT) rst_n = 0;
        #(RESET_RELEASE - RESET_ASSERT) rst_n = 1;
    end

    // points in reset and after release
    initial begin
        #(RESET_ASSERT + 1us) check("in reset, first microsecond");
        #(RESET_RELEASE - RESET_ASSERT - 11us) check("in reset, just before release");
        #(11us) check("just after release");
        #(49us) check("after release, 50 us on");

        if ($realtime < CLOCK_START) begin
            #(CLOCK_START - $realtime);
        end
        for (int edge_number = 1; edge_number <= EDGES_AFTER; edge_number++) begin
            @(posedge clk);
            #1ns check($sformatf("clock edge %0d after release", edge_number));
        end
        done = 1;
    end

endmodule

module lufba_seq_reset_tb;

    localparam int HARNESSES = 6;

    int unknowns [HARNESSES];
    int points [HARNESSES];
    bit done [HARNESSES];

    // clock before, during and after reset, en low and high
    lufba_seq_reset_harness #("clock before reset, en low", 0ns, 0)
        early_low (unknowns[0], points[0], done[0]);
    lufba_seq_reset_harness #("clock before reset, en high", 0ns, 1)
        early_high (unknowns[1], points[1], done[1]);
    lufba_seq_reset_harness #("clock during reset, en low", 100us, 0)
        middle_low (unknowns[2], points[2], done[2]);
    lufba_seq_reset_harness #("clock during reset, en high", 100us, 1)
        middle_high (unknowns[3], points[3], done[3]);
    lufba_seq_reset_harness #("clock after reset, en low", 300us, 0)
        late_low (unknowns[4], points[4], done[4]);
    lufba_seq_reset_harness #("clock after reset, en high", 300us, 1)
        late_high (unknowns[5], points[5], done[5]);

    initial begin
        int total;
        int checked;

        $timeformat(-6, 3, " us", 12);
        #2ms;
        total = 0;
        checked = 0;
        for (int i = 0; i < HARNESSES; i++) begin
            if (!done[i]) begin
                $fatal(1, "harness %0d did not reach its last point", i);
            end
            total += unknowns[i];
            checked += points[i];
        end
        $display("points checked: %0d, signals each: 5", checked);
        $display("unknowns = %0d", total);
        $finish;
    end

endmodule
