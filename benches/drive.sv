`timescale 1ps/1ps

// Outputs, most significant bit first: pins is clk ce we a[3:0] d[15:0] sleep mark. Icarus passes
// at most 32 bits a port to ngspice, so the expected word has a port of its own.
// mark is high for the whole cycle of a measured access, and word_out holds the word that a
// measured read must return.

module pattern_drive (output wire [24:0] pins, output wire [15:0] word_out);
  localparam int PERIOD = 5000;
  localparam int SLEEP_CYCLES = 10;
  `include "drive_cycle.svh"

  function automatic logic [15:0] word(input int address, input logic [15:0] even);
    return address % 2 ? ~even : even;
  endfunction

  task automatic checkerboard(input logic [15:0] even);
    for (int address = 0; address < 16; address++)
      cycle(1, 1, address, word(address, even));

    // priming read, so that every compared read toggles every Q bit
    cycle(1, 0, 1, 0);

    sleep = 1;
    repeat (SLEEP_CYCLES) cycle(0, 0, 0, 0);
    sleep = 0;

    for (int address = 0; address < 16; address++)
      cycle(1, 0, address, 0, 1, word(address, even));
  endtask

  initial begin
    repeat (2) cycle(0, 0, 0, 0);
    sleep = 0;
    cycle(0, 0, 0, 0);
    checkerboard(16'h5555);
    checkerboard(16'haaaa);
    repeat (2) cycle(0, 0, 0, 0);
  end
endmodule

module access_drive (output wire [24:0] pins, output wire [15:0] word_out);
  localparam int PERIOD = 10000;
  localparam int SETTLE_CYCLES = 4;
  `include "drive_cycle.svh"

  // the segment of the last access must be back in retention before the next measured one
  task automatic settle(input logic sleeping);
    sleep = 1;
    repeat (SETTLE_CYCLES) cycle(0, 0, 0, 0);
    sleep = sleeping;
    cycle(0, 0, 0, 0);
  endtask

  task automatic from_retention(input logic sleeping);
    cycle(1, 0, 14, 0);
    settle(sleeping);
    cycle(1, 0, 15, 0, 1, 16'haaaa);
    settle(sleeping);
    cycle(1, 0, 0, 0, 1, 16'h5555);
    settle(sleeping);
    cycle(1, 1, 15, 16'haaaa, 1);
    settle(sleeping);
    cycle(1, 1, 0, 16'h5555, 1);
    settle(sleeping);
  endtask

  initial begin
    repeat (2) cycle(0, 0, 0, 0);
    from_retention(1);
    from_retention(0);
    cycle(0, 0, 0, 0);
  end
endmodule

module power_drive (output wire [24:0] pins, output wire [15:0] word_out);
  localparam int PERIOD = 10000;
  `include "drive_cycle.svh"

  initial begin
    repeat (2) cycle(0, 0, 0, 0);
    sleep = 0;
    cycle(1, 1, 15, 16'haaaa);
    cycle(1, 0, 15, 16'haaaa);
    for (int address = 0; address < 16; address++) begin
      cycle(1, 1, address, address % 2 ? 16'haaaa : 16'h5555, 1);
      cycle(1, 0, address, address % 2 ? 16'haaaa : 16'h5555, 1);
    end
    cycle(0, 0, 0, 16'h5555);
  end
endmodule

module leak_drive (output wire [24:0] pins, output wire [15:0] word_out);
  localparam int PERIOD = 10000;
  `include "drive_cycle.svh"

  // mark spans each window that the testbench averages over, with the clock stopped
  task automatic average(input int picoseconds);
    mark = 1;
    #(picoseconds) mark = 0;
  endtask

  initial begin
    repeat (2) cycle(0, 0, 0, 0);

    // active idle: one access in each segment, then the counters freeze with the clock
    sleep = 0;
    for (int segment = 0; segment < 4; segment++)
      cycle(1, 0, 4 * segment, 0);
    #20000 average(40000);

    // retention: the clock stops right after an access with SLEEP high
    sleep = 1;
    cycle(1, 0, 0, 0);
    #60000 average(40000);
  end
endmodule

module second_edge_drive (output wire [24:0] pins, output wire [15:0] word_out);
  localparam int PERIOD = 5000;
  localparam int RUNT_LOW = 400, RUNT_RISE = 800, INPUT_CHANGE = 700;
  `include "drive_cycle.svh"

  // a second rising edge 0.8 ns after the first, carrying another address and data
  task automatic runt(input logic write, input int first, second, input logic [15:0] first_data, second_data);
    ce = 1;
    we = write;
    a = first;
    d = first_data;
    mark = 0;
    #(PERIOD / 2) clk = 1;
    #(RUNT_LOW) clk = 0;
    #(INPUT_CHANGE - RUNT_LOW) a = second;
    d = second_data;
    #(RUNT_RISE - INPUT_CHANGE) clk = 1;
    #(PERIOD / 2 - RUNT_RISE) clk = 0;
  endtask

  initial begin
    repeat (2) cycle(0, 0, 0, 0);
    sleep = 0;
    cycle(1, 0, 6, 0);
    runt(1, 2, 6, 16'hffff, 16'h0000);
    runt(0, 9, 12, 0, 0);
    cycle(0, 0, 0, 0, 1, 16'haaaa);
    cycle(1, 0, 2, 0, 1, 16'hffff);
    cycle(1, 0, 6, 0, 1, 16'h5555);
    cycle(1, 0, 12, 0, 1, 16'h5555);
    repeat (2) cycle(0, 0, 0, 0);
  end
endmodule
