// Long records of the Gayvar model at one corner, one printed line a point, for
// scripts/model_records.py. model_params.svh comes from the model bench's fit at that corner.

`timescale 1ns / 1ps
`include "model_params.svh"

module tb_records;
  `include "tb_harness.svh"

  real t;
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
    trim_nearest(best);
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
