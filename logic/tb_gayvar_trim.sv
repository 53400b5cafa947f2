// Self-checking testbench of gayvar_trim with the reference's model and a comparator model

`timescale 1ns / 1ps

module tb_gayvar_trim;
  localparam real PERIOD_NS = 1000.0;
  localparam int  SETTLE_CYCLES = 256;
  localparam int  AUTOZERO_CYCLES = 8;
  localparam int  COMPARE_CYCLES = 8;
  localparam int  DECISION_CYCLES = SETTLE_CYCLES + AUTOZERO_CYCLES + COMPARE_CYCLES + 2;
  localparam real SEARCH_LIMIT_NS = 2.5e6;
  localparam real TAU_NS = 32000.0;         // R3 C_F at slow with high capacitors
  localparam real STEP_NS = 100.0;
  localparam real OFFSET_V = 0.25e-3;       // residual comparator offset, 3 sigma
  localparam real CMP_DELAY_NS = 50.0;

  int failures = 0;
  int checks = 0;

  // stimulus
  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n, en, search;
  logic [5:0] trim_in;
  real        vtrim = 0.5;
  real        offset = 0.0;
  real        temp_c = 40.0;
  real        vdd = 1.8;

  always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk;

  // design under test
  logic [5:0] trim, code;
  logic       half, en_cmp, az, strobe, done, fail, range, cmp;

  gayvar_trim dut (
    .clk(clk), .rst_n(rst_n), .en(en), .search(search), .cmp(cmp), .trim_in(trim_in),
    .trim(trim), .half(half), .en_cmp(en_cmp), .az(az), .strobe(strobe), .done(done),
    .fail(fail), .range(range), .code(code)
  );

  // reference and its output filter
  // The model steps to its final VREF once its start-up delay, which ends within 1%, has run, so
  // the filter starts from 1% low there. Every later change settles with R3 C_F.
  real vref_model;
  real vref_pin = 0.0;
  real decay;

  gayvar_model reference (.temp_c(temp_c), .vdd(vdd), .en(en), .trim(trim), .half(half), .vref(vref_model));

  initial decay = 1.0 - $exp(-STEP_NS / TAU_NS);

  real vref_last = 0.0;

  always @(vref_model) begin
    if (vref_last == 0.0 && vref_model > 0.0) vref_pin = 0.99 * vref_model;
    vref_last = vref_model;
  end

  always #(STEP_NS) vref_pin = vref_pin + (vref_model - vref_pin) * decay;

  // comparator: decides on STROBE, holds to the next one, low while powered down
  logic decision;

  always @(posedge strobe)
    if (en_cmp && !az) begin
      decision = (vref_pin + offset > vtrim);
      #(CMP_DELAY_NS) cmp = decision;
    end

  always @(en_cmp) if (!en_cmp) cmp = 1'b0;

  initial cmp = 1'b0;

  // checks
  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // comparator protocol, counted in clock cycles so that a held clock does not disturb it
  int cycle = 0;
  int settle_from = 0, az_rise = 0, az_fall = 0, strobe_rise = 0;
  int strobes = 0;
  real search_rise_ns = 0.0, done_rise_ns = 0.0;

  always @(posedge clk) cycle++;

  always @(trim) if (search) settle_from = cycle;

  always @(posedge en_cmp) begin
    settle_from = cycle;
    strobes = 0;
  end

  always @(posedge az) begin
    az_rise = cycle;
    check(en_cmp, "AZ rose with EN_CMP low");
    check(cycle - settle_from == SETTLE_CYCLES, $sformatf("AZ rose %0d cycles after the code change", cycle - settle_from));
  end

  // an abort drops EN_CMP with AZ or STROBE, so their widths are judged once EN_CMP has settled
  always @(negedge az) begin
    az_fall = cycle;
    #1 if (en_cmp)
      check(cycle - az_rise == AUTOZERO_CYCLES, $sformatf("AZ high for %0d cycles", cycle - az_rise));
  end

  always @(posedge strobe) begin
    strobe_rise = cycle;
    strobes++;
    check(en_cmp && !az, "STROBE rose with EN_CMP low or AZ high");
    check(cycle - az_fall == COMPARE_CYCLES, $sformatf("STROBE rose %0d cycles after AZ fell", cycle - az_fall));
  end

  always @(negedge strobe)
    #1 if (en_cmp)
      check(cycle - strobe_rise == 1, $sformatf("STROBE high for %0d cycles", cycle - strobe_rise));

  always @(posedge search) search_rise_ns = $realtime;
  always @(posedge done) done_rise_ns = $realtime;

  // ladder mux and comparator gating follow SEARCH with no clock
  task automatic check_pins(input string where);
    if (search) begin
      check(half === 1'b1, {where, ": HALF low during the search"});
    end else begin
      check(trim === trim_in && half === 1'b0, {where, ": TRIM is not TRIM_IN with SEARCH low"});
      check({en_cmp, az, strobe} === 3'b000, {where, ": comparator active with SEARCH low"});
    end
  endtask

  // normal-mode VREF at every code, read through TRIM_IN
  real normal [64];

  task automatic read_codes();
    for (int c = 0; c < 64; c++) begin
      trim_in = c[5:0];
      #1;
      check(trim === trim_in, "TRIM does not follow TRIM_IN");
      normal[c] = vref_model;
    end
    for (int c = 1; c < 64; c++)
      check(normal[c] > normal[c - 1], "model VREF does not rise with the code");
  endtask

  function automatic int nearest(input real target);
    int best;
    best = 0;
    for (int c = 1; c < 64; c++)
      if ((normal[c] - target) * (normal[c] - target) < (normal[best] - target) * (normal[best] - target))
        best = c;
    return best;
  endfunction

  // one whole search at the present VTRIM and offset, EN raised with SEARCH where asked
  task automatic wait_done(input string what);
    int budget;
    budget = int'(SEARCH_LIMIT_NS / PERIOD_NS) + 10;
    while (done !== 1'b1 && budget > 0) begin
      @(negedge clk);
      budget--;
      if (en_cmp) check(half === 1'b1 && !$isunknown(trim), {what, ": TRIM or HALF wrong mid-search"});
    end
    check(done === 1'b1 && fail === 1'b0, {what, ": no DONE within 2.5 ms"});
  endtask

  task automatic search_once(input int expected, input logic expected_range, input logic with_en, input string what);
    @(negedge clk);
    search = 1'b1;
    if (with_en) en = 1'b1;
    repeat (8) @(negedge clk);
    check(done === 1'b0 && en_cmp === 1'b1, {what, ": search did not start"});
    wait_done(what);
    check(done_rise_ns - search_rise_ns < SEARCH_LIMIT_NS, {what, ": search longer than 2.5 ms"});
    check(code === expected[5:0], $sformatf("%s: code %0d, expected %0d", what, code, expected));
    check(range === expected_range, $sformatf("%s: RANGE %b, expected %b", what, range, expected_range));
    check(trim === code, {what, ": TRIM is not CODE after DONE"});
    check({en_cmp, az, strobe} === 3'b000, {what, ": comparator left on after DONE"});
    check(strobes == ((expected == 0) ? 7 : 6), $sformatf("%s: %0d decisions", what, strobes));
    repeat (3) @(negedge clk);
    search = 1'b0;
    #1 check_pins({what, " after SEARCH fell"});
    repeat (4) @(negedge clk);
    check(done === 1'b1 && code === expected[5:0], {what, ": DONE or CODE not held after SEARCH fell"});
  endtask

  // the start of a search that the cases below abort
  task automatic search_until(input int cycles);
    @(negedge clk);
    search = 1'b1;
    repeat (cycles) @(negedge clk);
  endtask

  task automatic hold_clock();
    @(negedge clk);
    clock_on = 1'b0;
  endtask

  task automatic expect_aborted(input logic expected_fail, input string what);
    check(done === 1'b0, {what, ": DONE high after an abort"});
    check(fail === expected_fail, $sformatf("%s: FAIL %b, expected %b", what, fail, expected_fail));
    check({en_cmp, az, strobe} === 3'b000, {what, ": comparator on after an abort"});
  endtask

  // sweep positions, in steps to the neighbour, and the cases' cycles and codes
  real positions [3] = '{-0.25, 0.0, 0.25};
  real offsets [2] = '{OFFSET_V, -OFFSET_V};
  int  drop_cycles [3] = '{100, 2 * DECISION_CYCLES + 258, 3 * DECISION_CYCLES + 268};
  int  pulse_cycles [4] = '{150, DECISION_CYCLES + 260, 2 * DECISION_CYCLES + 270, 3 * DECISION_CYCLES + 10};
  real pulse_phases [4] = '{100.0, 400.0, 450.0, 950.0};
  int  cold_codes [4] = '{0, 31, 32, 63};
  real step_low, step_high;
  int  target;

  initial begin
    #2.0e9;
    $display("FAIL: bench timed out");
    $finish;
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b0; en = 1'b0; search = 1'b0; trim_in = 6'b010110;
    #(10 * PERIOD_NS) rst_n = 1'b1;
    #(10 * PERIOD_NS) en = 1'b1;
    #200000;
    read_codes();
    trim_in = 6'b010110;

    // every code nearest in turn, at its middle and a quarter step toward each neighbour, offset both ways
    for (int c = 0; c < 64; c++) begin
      step_low = (c > 0) ? normal[c] - normal[c - 1] : normal[1] - normal[0];
      step_high = (c < 63) ? normal[c + 1] - normal[c] : normal[63] - normal[62];
      foreach (positions[p]) begin
        foreach (offsets[o]) begin
          vtrim = normal[c] + positions[p] * ((positions[p] < 0.0) ? step_low : step_high);
          offset = offsets[o];
          target = nearest(vtrim);
          check(target == c && nearest(vtrim - offset) == c, "bench: target placed in the wrong code");
          search_once(c, c == 63, 1'b0,
                      $sformatf("code %0d at %.2f step, offset %.2f mV", c, positions[p], offset * 1e3));
        end
      end
    end

    // beyond both ends
    foreach (offsets[o]) begin
      offset = offsets[o];
      vtrim = normal[0] - 3.0e-3;
      search_once(0, 1'b1, 1'b0, "3 mV below code 0");
      vtrim = 0.40;
      search_once(0, 1'b1, 1'b0, "400 mV");
      vtrim = normal[63] + 3.0e-3;
      search_once(63, 1'b1, 1'b0, "3 mV above code 63");
      vtrim = 0.60;
      search_once(63, 1'b1, 1'b0, "600 mV");
    end
    offset = 0.0;
    target = 37;
    vtrim = normal[target];

    // SEARCH dropped with CLK running: in a settling wait, in auto-zero and near a strobe
    foreach (drop_cycles[k]) begin
      search_until(drop_cycles[k]);
      search = 1'b0;
      #1 check_pins("SEARCH dropped, CLK running");
      repeat (10) @(negedge clk);
      expect_aborted(1'b0, "SEARCH dropped, CLK running");
      repeat (DECISION_CYCLES) @(negedge clk);
      check(done === 1'b0, "DONE rose after SEARCH was dropped");
    end
    search_once(target, 1'b0, 1'b0, "after SEARCH was dropped");

    // SEARCH dropped with CLK held
    search_until(DECISION_CYCLES + 50);
    hold_clock();
    #20000 search = 1'b0;
    #1 check_pins("SEARCH dropped, CLK held");
    check(done === 1'b0, "SEARCH dropped, CLK held: DONE high");
    #50000 clock_on = 1'b1;
    repeat (10) @(negedge clk);
    expect_aborted(1'b0, "SEARCH dropped, CLK held, then running");
    search_once(target, 1'b0, 1'b0, "after SEARCH was dropped with CLK held");

    // RST_N mid-search with CLK running and held, SEARCH left high, so the search starts again
    for (int held = 0; held < 2; held++) begin
      search_until(2 * DECISION_CYCLES + 100);
      if (held) hold_clock();
      #300 rst_n = 1'b0;
      #1;
      check({done, fail, range, code} === 9'b000_100000, "RST_N: DONE, FAIL, RANGE or CODE not reset");
      check({en_cmp, az, strobe} === 3'b000, "RST_N: comparator on");
      check(trim === 6'b100000 && half === 1'b1, "RST_N: TRIM is not the first trial code");
      #5000 rst_n = 1'b1;
      clock_on = 1'b1;
      wait_done("search after RST_N");
      check(code === target[5:0] && range === 1'b0, "search after RST_N: wrong result");
      @(negedge clk) search = 1'b0;
      repeat (5) @(negedge clk);
    end

    // EN low for 200 ns at several points of the search, some across a clock edge
    foreach (pulse_cycles[k]) begin
      search_until(pulse_cycles[k]);
      #(pulse_phases[k]) en = 1'b0;
      #200 en = 1'b1;
      repeat (5) @(negedge clk);
      expect_aborted(1'b1, $sformatf("EN pulse %0d", k));
      repeat (7 * DECISION_CYCLES) @(negedge clk);
      expect_aborted(1'b1, $sformatf("EN pulse %0d, a search time later", k));
      search = 1'b0;
      repeat (5) @(negedge clk);
      check(fail === 1'b1, "FAIL not held after SEARCH fell");
    end
    #400 en = 1'b0;
    #200 en = 1'b1;
    repeat (5) @(negedge clk);
    check(fail === 1'b1 && done === 1'b0, "EN pulse while idle changed FAIL or DONE");
    #300000;
    search_once(target, 1'b0, 1'b0, "after the EN pulses");
    check(fail === 1'b0, "FAIL not cleared by a new search");

    // EN and SEARCH raised together, before VREF has started
    foreach (cold_codes[k]) begin
      @(negedge clk) en = 1'b0;
      #300000;
      vtrim = normal[cold_codes[k]];
      search_once(cold_codes[k], cold_codes[k] == 63, 1'b1, $sformatf("EN and SEARCH together, code %0d", cold_codes[k]));
    end

    $display("logic_checks = %0d", checks);
    $display("logic_failures = %0d", failures);
    $finish;
  end

endmodule
