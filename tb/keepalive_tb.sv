`timescale 1ns / 1ps

module keepalive_tb;

    localparam int HOLD = 8;
    localparam real PERIOD = 10.0;
    localparam real SKEW = 1.0;
    localparam int RANDOM_CYCLES = 20000;
    localparam int NEVER = -1000000;
    localparam int SHOWN = 20;

    logic       clk = 1'b0;
    logic       sleep = 1'b1;
    logic       ce = 1'b0;
    logic [1:0] seg = 2'd0;
    wire  [3:0] awake;

    int seed = 2027;
    int failures = 0;
    int checks = 0;

    keepalive dut (.clk(clk), .sleep(sleep), .ce(ce), .seg(seg), .awake(awake));

    always #(PERIOD / 2) clk = !clk;

    // reference model: a segment is awake for HOLD edges from its last access, unless SLEEP came since
    int edge_count = 0;
    int last_access [4] = '{NEVER, NEVER, NEVER, NEVER};
    int expiries = 0;

    // accesses that land on the edge at which their segment would fall asleep
    int expiry_accesses [4] = '{0, 0, 0, 0};

    function automatic logic [3:0] expected();
        logic [3:0] level;
        for (int s = 0; s < 4; s++)
            level[s] = !sleep && edge_count - last_access[s] < HOLD;
        return level;
    endfunction

    always @(posedge clk) begin
        edge_count++;
        if (ce === 1'b1 && sleep === 1'b0) begin
            if (edge_count - last_access[seg] == HOLD)
                expiry_accesses[seg]++;
            last_access[seg] = edge_count;
        end
        for (int s = 0; s < 4; s++)
            if (!sleep && edge_count - last_access[s] == HOLD)
                expiries++;
    end

    always @(posedge sleep)
        for (int s = 0; s < 4; s++)
            last_access[s] = NEVER;

    // comparison
    task automatic check(string where);
        logic [3:0] want;
        want = expected();
        checks++;
        if (awake !== want) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.1f ns (%s): awake %b, model %b, sleep %b", $realtime, where, awake, want, sleep);
        end
    endtask

    always @(posedge clk) #(SKEW / 2) check("edge");
    always @(sleep) #0.1 check("sleep");

    // stimulus, always SKEW after a rising edge
    task automatic next_edge();
        @(posedge clk);
        #(SKEW);
    endtask

    task automatic access(int s);
        ce = 1'b1;
        seg = s[1:0];
        next_edge();
        ce = 1'b0;
    endtask

    task automatic idle(int cycles);
        ce = 1'b0;
        repeat (cycles) next_edge();
    endtask

    // SLEEP moves at an offset after the edge, then the cycle is finished
    task automatic sleep_in_cycle(real offset, logic level);
        #(offset - SKEW) sleep = level;
        @(posedge clk);
        #(SKEW);
    endtask

    task automatic sleep_pulse(real offset, real width);
        #(offset - SKEW) sleep = 1'b1;
        #(width) sleep = 1'b0;
        @(posedge clk);
        #(SKEW);
    endtask

    // awake must stay high for exactly HOLD checked edges after the last access to s
    int high_edges;

    task automatic expect_hold(int s, string name);
        high_edges = 1;
        while (awake[s] === 1'b1 && high_edges <= HOLD + 2) begin
            next_edge();
            if (awake[s] === 1'b1)
                high_edges++;
        end
        if (high_edges != HOLD) begin
            failures++;
            $display("mismatch at %0.1f ns (%s): segment %0d awake for %0d edges, not %0d", $realtime, name, s, high_edges, HOLD);
        end
    endtask

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    int density;
    int accesses = 0;
    int sleep_edges = 0;

    always @(posedge clk) if (ce === 1'b1 && sleep === 1'b0) accesses++;
    always @(sleep) sleep_edges++;

    initial begin
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d", seed);

        // out of sleep between edges
        idle(3);
        sleep_in_cycle(4.0, 1'b0);
        idle(2);

        // reload and count-down on every segment
        for (int s = 0; s < 4; s++) begin
            access(s);
            expect_hold(s, "count-down");
            idle(2);
        end

        // an access in the cycle in which the segment would expire
        for (int s = 0; s < 4; s++) begin
            access(s);
            idle(HOLD - 1);
            access(s);
            expect_hold(s, "expiry reload");
            idle(2);
        end

        // back-to-back accesses to one segment
        repeat (5) access(1);
        expect_hold(1, "back-to-back");
        idle(2);

        // an access while others count down, and a reload in mid count
        access(2);
        idle(3);
        access(3);
        idle(2);
        access(2);
        access(0);
        idle(HOLD + 2);

        // SLEEP raised between edges while counting, with accesses held against it
        access(0);
        access(1);
        idle(2);
        sleep_in_cycle(4.3, 1'b1);
        ce = 1'b1;
        seg = 2'd2;
        next_edge();
        next_edge();
        sleep_in_cycle(6.7, 1'b0);
        ce = 1'b0;
        idle(HOLD + 2);

        // SLEEP raised with the access inputs, so the edge that follows is ignored
        ce = 1'b1;
        seg = 2'd3;
        sleep = 1'b1;
        next_edge();
        ce = 1'b0;
        sleep_in_cycle(2.5, 1'b0);
        idle(2);

        // a short pulse of SLEEP between two edges clears every segment
        access(0);
        access(1);
        access(2);
        access(3);
        sleep_pulse(3.0, 2.0);
        idle(2);
        access(3);
        ce = 1'b1;
        seg = 2'd0;
        sleep_pulse(5.5, 1.5);
        ce = 1'b0;
        idle(HOLD + 2);

        $display("directed: %0d checks, %0d failures", checks, failures);

        // seeded random accesses, sleeps and idle stretches
        repeat (RANDOM_CYCLES) begin
            // the access rate changes every 100 edges, from none to every cycle
            if (edge_count % 100 == 0)
                density = draw(5);
            ce = draw(8) < 2 * density;
            seg = draw(4);
            if (sleep ? draw(4) == 0 : draw(40) == 0) begin
                if (!sleep && draw(4) == 0)
                    sleep_pulse(SKEW + draw(40) / 10.0, 0.5 + draw(30) / 10.0);
                else
                    sleep_in_cycle(SKEW + draw(80) / 10.0, !sleep);
            end else begin
                next_edge();
            end
        end
        ce = 1'b0;
        sleep = 1'b0;
        idle(HOLD + 2);

        $display("random: %0d cycles, %0d accesses, %0d sleep edges, %0d expiries", RANDOM_CYCLES, accesses, sleep_edges, expiries);

        // coverage: every segment reloaded in its expiry cycle at least once
        $display("expiry-cycle accesses by segment: %0d %0d %0d %0d",
                 expiry_accesses[0], expiry_accesses[1], expiry_accesses[2], expiry_accesses[3]);
        for (int s = 0; s < 4; s++)
            if (expiry_accesses[s] == 0) begin
                failures++;
                $display("no access of segment %0d landed in its expiry cycle", s);
            end
        $display("%s failures=%0d checks=%0d expiry_accesses=%0d", failures == 0 ? "PASS" : "FAIL", failures, checks,
                 expiry_accesses[0] + expiry_accesses[1] + expiry_accesses[2] + expiry_accesses[3]);
        $finish;
    end

endmodule
