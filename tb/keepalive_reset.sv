`timescale 1ns / 1ps

module keepalive_reset;

    localparam int HOLD = 8;
    localparam real PERIOD = 10.0;
    localparam real SKEW = 1.0;
    localparam int CYCLES = 2000;
    localparam int SHOWN = 20;

    logic       clk = 1'bx;
    logic       sleep = 1'bx;
    logic       ce = 1'bx;
    logic [1:0] seg = 2'bxx;
    wire  [3:0] awake;

    int seed = 2029;
    bit armed = 1'b0;
    int unknown = 0;
    int checks = 0;

    keepalive dut (.clk(clk), .sleep(sleep), .ce(ce), .seg(seg), .awake(awake));

    task automatic check(string where);
        checks++;
        for (int b = 0; b < 4; b++)
            if (awake[b] !== 1'b0 && awake[b] !== 1'b1) begin
                unknown++;
                if (unknown <= SHOWN)
                    $display("unknown at %0.3f ns (%s): awake %b, sleep %b", $realtime, where, awake, sleep);
            end
    endtask

    // from the first SLEEP on, on every change and on every clock
    always @(posedge sleep) if (!armed) begin
        armed = 1'b1;
        #0 check("first sleep");
    end
    always @(awake) if (armed) check("change");
    always @(posedge clk) if (armed) #(SKEW / 2) check("edge");

    task automatic next_edge();
        @(posedge clk);
        #(SKEW);
    endtask

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    initial begin
        // everything unknown, then the clock runs with CE and SEG still unknown
        #7.3;
        clk = 1'b0;
        forever #(PERIOD / 2) clk = !clk;
    end

    initial begin
        #20.0;
        next_edge();
        #2.3 sleep = 1'b1;
        next_edge();
        next_edge();
        ce = 1'b0;
        seg = 2'd0;
        next_edge();
        #3.1 sleep = 1'b0;
        next_edge();

        repeat (CYCLES) begin
            ce = draw(3) == 0;
            seg = draw(4);
            if (draw(50) == 0) begin
                #(draw(80) / 10.0) sleep = !sleep;
                next_edge();
            end else if (draw(100) == 0) begin
                ce = 1'b0;
                repeat (HOLD + draw(HOLD)) next_edge();
            end else begin
                next_edge();
            end
        end

        $display("%0d checks from the first sleep at every change and every edge", checks);
        $display("%s unknown_outputs=%0d checks=%0d", unknown == 0 ? "PASS" : "FAIL", unknown, checks);
        $finish;
    end

endmodule
