`timescale 1ns / 1ps

// d_cosim maps one vector each way, most significant bit first
module keepalive_cosim (
    input  [4:0] pins,
    output [3:0] awake
);

    // adc_bridge reports x while an edge is between its thresholds, and 0 -> x -> 1
    // would be two posedges. Anything not a clean 1 is taken as 0.
    logic [4:0] level;
    assign level = {pins[4] === 1'b1, pins[3] === 1'b1, pins[2] === 1'b1,
                    pins[1] === 1'b1, pins[0] === 1'b1};

    keepalive #(.HOLD(8)) core (
        .clk  (level[4]),
        .sleep(level[3]),
        .ce   (level[2]),
        .seg  (level[1:0]),
        .awake(awake)
    );

endmodule
