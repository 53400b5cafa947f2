// gayvar_trim with the tester's 1 MHz clock, for the search bench's d_cosim instance

`timescale 1ns / 1ps

module search_logic (
  input  logic       rst_n,
  input  logic       en,
  input  logic       search,
  input  logic       cmp,
  input  logic [5:0] trim_in,
  output logic [5:0] trim,
  output logic       half,
  output logic       en_cmp,
  output logic       az,
  output logic       strobe,
  output logic       done,
  output logic       fail,
  output logic       range,
  output logic [5:0] code
);
  // The clock stays on Icarus's side: as an ngspice source its edges held the step near
  // 30 ns through the whole search, five times the run time.
  logic clk = 1'b0;
  always #500 clk = ~clk;

  gayvar_trim logic_block (.*);
endmodule
