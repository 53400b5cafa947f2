// Icarus bench of the Gayvar model at one corner, with the parameters that
// scripts/model_fit.py writes to model_params.svh

`timescale 1ns / 1ps
`include "model_params.svh"

module tb_gayvar_model;
  real supply_ends [2] = '{1.4, 1.8};

  `include "tb_harness.svh"

  // the model's VREF steps from 0 to its value, so any level well above 0 marks the start
  task automatic settle(input real limit_us, output real settle_us);
    real start;
    start = $realtime;
    settle_us = -1.0;
    while ($realtime - start < limit_us * 1000.0) begin
      #10;
      if (vref > 0.1) begin
        settle_us = ($realtime - start) / 1000.0;
        break;
      end
    end
  endtask

  real result, t;
  int  best;

  initial begin
    // power-up: supply and EN low, then the corner's supply with EN high
    temp_c = 40.0; vdd = 0.0; en = 1'b0; trim = 6'd0;
    #1000 vdd = `GAYVAR_VDD; en = 1'b1;
    settle(1000.0, result);
    $display("powerup_us %g", result);

    // trim at 40 C: the code nearest 500 mV
    trim_nearest(best);
    $display("code %0d", best);
    half = 1'b1;
    #1 $display("half_vref %.9g", vref);
    half = 1'b0;

    // temperature at both supply ends, trimmed code
    foreach (supply_ends[i]) begin
      vdd = supply_ends[i];
      for (t = -40.0; t <= 85.0; t += 5.0) begin
        temp_c = t;
        #1;
        $display("temp %.2f %.1f %.9g", vdd, t, vref);
      end
    end

    // restart from an EN edge and from a supply ramp, at the corner's temperature and code 32,
    // as the model bench's start-up runs
    temp_c = `GAYVAR_TEMP; trim = 6'd32; vdd = `GAYVAR_VDD;
    en = 1'b0;
    #10000 en = 1'b1;
    settle(1000.0, result);
    $display("en_settle_us %g", result);
    $display("en_final %.9g", vref);

    vdd = 0.0;
    #10000;
    fork
      for (int step = 1; step <= 1000; step++) #10 vdd = `GAYVAR_VDD * step / 1000.0;
      settle(1000.0, result);
    join
    $display("ramp_settle_us %g", result);
    $display("ramp_final %.9g", vref);
    $display("unknown %0d", unknown);
    $finish;
  end

endmodule
