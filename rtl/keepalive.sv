`timescale 1ns / 1ps

module keepalive #(
    parameter HOLD = 8
) (
    input        clk,
    input        sleep,
    input        ce,
    input  [1:0] seg,
    output [3:0] awake
);

    localparam WIDTH = $clog2(HOLD + 1);
    localparam logic [WIDTH-1:0] RELOAD = HOLD;

    for (genvar s = 0; s < 4; s++) begin : segment
        logic [WIDTH-1:0] count;
        logic access, change;

        // a counter that keeps its value takes no clock edge once synthesis gates its clock
        assign access = ce && seg == s;
        assign change = access ? count != RELOAD : count != '0;

        always_ff @(posedge clk or posedge sleep) begin
            if (sleep)
                count <= '0;
            else if (change)
                count <= access ? RELOAD : count - 1'b1;
        end

        // gated by sleep as well, so awake is never unknown before the first clear
        assign awake[s] = !sleep && count != '0;
    end

endmodule
