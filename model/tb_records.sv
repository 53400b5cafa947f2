// Long records of the Gayvar model at one corner, one printed line a point, for
// scripts/model_records.py. model_params.svh comes from the model bench's fit at that corner.

`timescale 1ns / 1ps
`include "model_params.svh"

module tb_records;
  real        temp_c, vdd, vref;
  logic       en;
  logic [5:0] trim;
  int         unknown = 0;

  gayvar_model #(`GAYVAR_FIT) dut (.temp_c(temp_c), .vdd(vdd), .en(en), .trim(trim), .vref(vref));

  // no unknown value at any time
  always @(vref or dut.ready)
    if ($isunknown(dut.ready) || vref != vref) begin
      unknown = unknown + 1;
      $display("unknown_at %0t ns: ready %b vref %g", $time, dut.ready, vref);
    end

  real best_error, error, t;
  int  best, code, step, waited;

  initial begin
    // power-up at the corner's supply, 40 C
    temp_c = 40.0; vdd = 0.0; en = 1'b0; trim = 6'd0;
    #1000 vdd = `GAYVAR_VDD; en = 1'b1;
    for (waited = 0; waited < 2000 && dut.ready !== 1'b1; waited++) #1000;
    if (dut.ready !== 1'b1) begin
      $display("nostart %0d", waited);
      $finish;
    end
    $display("start_us %0d", waited);

    // every code over temperature at the corner's supply
    for (code = 0; code < 64; code++) begin
      trim = code[5:0];
      for (t = -40.0; t <= 85.0; t += 5.0) begin
        temp_c = t;
        #1;
        $display("tc %0d %.1f %.9g", code, t, vref);
      end
    end

    // the code nearest 500 mV at 40 C
    temp_c = 40.0;
    best = 0; best_error = 1.0;
    for (code = 0; code < 64; code++) begin
      trim = code[5:0];
      #1;
      error = (vref > 0.5) ? vref - 0.5 : 0.5 - vref;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    trim = best[5:0];
    $display("code %0d", best);

    // temperature and supply at the trimmed code
    for (step = 0; step <= 4; step++) begin
      vdd = 1.4 + 0.1 * step;
      for (t = -40.0; t <= 85.0; t += 5.0) begin
        temp_c = t;
        #1;
        $display("grid %.2f %.1f %.9g", vdd, t, vref);
      end
    end

    $display("unknown %0d", unknown);
    $display("end");
    $finish;
  end

endmodule
