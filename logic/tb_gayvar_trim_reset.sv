// Reset test of gayvar_trim: no unknown output after power-up, with CLK held and with it running

`timescale 1ns / 1ps

module tb_gayvar_trim_reset;
  localparam real PERIOD_NS = 1000.0;

  // inputs are unknown until power-up at 1 ns
  logic       clk_held = 1'b0;
  logic       clk_running = 1'b0;
  logic       running = 1'b0;
  logic       rst_n, en, search, cmp;
  logic [5:0] trim_in;

  always #(PERIOD_NS / 2.0) if (running) clk_running = ~clk_running;

  logic [5:0] held_trim, held_code, running_trim, running_code;
  logic       held_half, held_en_cmp, held_az, held_strobe, held_done, held_fail, held_range;
  logic       running_half, running_en_cmp, running_az, running_strobe, running_done, running_fail, running_range;

  gayvar_trim held (
    .clk(clk_held), .rst_n(rst_n), .en(en), .search(search), .cmp(cmp), .trim_in(trim_in),
    .trim(held_trim), .half(held_half), .en_cmp(held_en_cmp), .az(held_az), .strobe(held_strobe),
    .done(held_done), .fail(held_fail), .range(held_range), .code(held_code)
  );

  gayvar_trim clocked (
    .clk(clk_running), .rst_n(rst_n), .en(en), .search(search), .cmp(cmp), .trim_in(trim_in),
    .trim(running_trim), .half(running_half), .en_cmp(running_en_cmp), .az(running_az),
    .strobe(running_strobe), .done(running_done), .fail(running_fail), .range(running_range),
    .code(running_code)
  );

  wire [19:0] held_outputs = {held_trim, held_half, held_en_cmp, held_az, held_strobe, held_done,
                              held_fail, held_range, held_code};
  wire [19:0] running_outputs = {running_trim, running_half, running_en_cmp, running_az, running_strobe,
                                 running_done, running_fail, running_range, running_code};

  // X and Z on every output at every change once RST_N has been asserted
  // Each change is read 1 ps later, so that the order of updates inside one time step does not count.
  logic counting = 1'b0;
  int   unknown_bits = 0;
  int   changes = 0;
  int   value_errors = 0;

  function automatic int unknown_count(input logic [19:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 20; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic read_outputs(input logic [19:0] value, input string name);
    int count;
    count = unknown_count(value);
    changes++;
    if (count > 0) begin
      unknown_bits += count;
      $display("unknown output of %s at %0t: %b", name, $time, value);
    end
  endtask

  always @(held_outputs) if (counting) #0.001 read_outputs(held_outputs, "held");
  always @(running_outputs) if (counting) #0.001 read_outputs(running_outputs, "running");

  // values while RST_N is low
  task automatic expect_reset(input string what);
    logic [5:0] first_trial;
    first_trial = 6'b100000;
    if (held_outputs !== running_outputs
        || held_trim !== (search ? first_trial : trim_in) || held_half !== search
        || {held_en_cmp, held_az, held_strobe, held_done, held_fail, held_range} !== 6'b000000
        || held_code !== 6'b100000) begin
      value_errors++;
      $display("reset value wrong at %0t (%s): held %b, running %b", $time, what, held_outputs, running_outputs);
    end
  endtask

  // comparator stand-in: a fixed pattern of decisions, one at each strobe
  logic [6:0] pattern = 7'b1011001;

  always @(posedge running_strobe) begin
    cmp = pattern[0];
    pattern = {pattern[0], pattern[6:1]};
  end

  initial begin
    #1.0e8;
    $display("FAIL: reset test timed out");
    $finish;
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1;
    rst_n = 1'b0; en = 1'b1; search = 1'b0; cmp = 1'b0; trim_in = 6'b001011;
    counting = 1'b1;
    #1 expect_reset("power-up");

    // inputs move while RST_N is low and CLK is held
    #1000 trim_in = 6'b110100;
    #1 expect_reset("TRIM_IN changed");
    #1000 search = 1'b1;
    #1 expect_reset("SEARCH high");
    #1000 en = 1'b0; cmp = 1'b1;
    #1 expect_reset("EN low");
    #1000 search = 1'b0; en = 1'b1;
    #1 expect_reset("SEARCH low");

    // the clock starts under reset, then reset is released
    running = 1'b1;
    #10000 expect_reset("CLK running");
    rst_n = 1'b1;

    // a whole search, then aborts by EN, by SEARCH and by RST_N
    #5000 search = 1'b1;
    wait (running_done === 1'b1);
    #5000 search = 1'b0;
    #5000 search = 1'b1;
    #400000 en = 1'b0;
    #300 en = 1'b1;
    #20000 search = 1'b0;
    #5000 search = 1'b1;
    #600000 search = 1'b0;
    #5000 search = 1'b1;
    #300000 rst_n = 1'b0;
    #1 expect_reset("RST_N mid-search");
    #3000 rst_n = 1'b1;
    #700000 search = 1'b0;

    // RST_N with both clocks held
    #5000 running = 1'b0;
    #5000 rst_n = 1'b0;
    #1 expect_reset("RST_N, CLK held");
    #5000 rst_n = 1'b1;
    #5000;

    $display("reset_changes = %0d", changes);
    $display("reset_value_errors = %0d", value_errors);
    $display("reset_xz = %0d", unknown_bits);
    $finish;
  end

endmodule
