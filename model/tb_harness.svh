// The model under test in the Icarus benches, its unknown-value count and the trim search

  real        temp_c, vdd, vref;
  logic       en;
  logic [5:0] trim;
  logic       half = 1'b0;
  int         unknown = 0;

  gayvar_model #(`GAYVAR_FIT) dut (.temp_c(temp_c), .vdd(vdd), .en(en), .trim(trim), .half(half), .vref(vref));

  // no unknown value at any time, and no VREF that is not a number
  always @(vref or dut.ready)
    if ($isunknown(dut.ready) || vref != vref) begin
      unknown = unknown + 1;
      $display("unknown_at %0t ns: ready %b vref %g", $time, dut.ready, vref);
    end

  // the code nearest 500 mV at the present temperature and supply
  task automatic trim_nearest(output int best);
    real error, best_error;
    best = 0;
    best_error = 1.0;
    for (int code = 0; code < 64; code++) begin
      trim = code[5:0];
      #1;
      error = (vref > 0.5) ? vref - 0.5 : 0.5 - vref;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    trim = best[5:0];
  endtask
