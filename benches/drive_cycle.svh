logic clk = 0, ce = 0, we = 0, sleep = 1, mark = 0;
logic [3:0] a = 0;
logic [15:0] d = 0;
logic [15:0] expected_word = 0;
assign word_out = expected_word;
assign pins = {clk, ce, we, a, d, sleep, mark};

task automatic cycle(input logic enable, write, input int address, input logic [15:0] data,
                     input logic measure = 0, input logic [15:0] expected = 0);
  ce = enable;
  we = write;
  a = address;
  d = data;
  mark = measure;
  expected_word = expected;
  #(PERIOD / 2) clk = 1;
  #(PERIOD / 2) clk = 0;
endtask
