// Gayvar 500 mV reference, real-number model
//
//   VREF = R3(code, T) IOUT(T, VDD)                          once started, else 0
//   IOUT = a2 I2 - a1 I1 = c0 + c1 dT + c2 dT^2 + dV (s0 + s1 dT + s2 dT^2)
//   R3(code, T)  = (R_UNIT (N_FIXED + code + N_HALF (1 - HALF)) + R_SWITCH) (1 + R_TC1 dT + R_TC2 dT^2)
//   dT = T - T0, dV = VDD - V0
//
// The model bench fits every parameter at each corner (scripts/model_fit.py). The defaults
// are its fit at typical, rounded, so that the model also runs alone. The start-up delay
// counts from the moment that EN is high and VDD is at least V_ON, so a supply ramp with EN
// already high waits too, and a drop of either restarts it.

`timescale 1ns / 1ps

module gayvar_startup_timer #(
  parameter int unsigned COUNT = 1500       // ticks from arm to ready
) (
  input  logic tick,                        // time base
  input  logic arm,                         // EN high and VDD valid
  output logic ready                        // the delay has run out since arm rose
);
  logic [15:0] count;

  always_ff @(posedge tick or negedge arm)
    if (!arm)
      count <= 16'd0;
    else if (count != COUNT[15:0])
      count <= count + 16'd1;

  assign ready = arm && (count == COUNT[15:0]);
endmodule

module gayvar_model #(
  parameter real T0 = 40.0,                 // C, the trim temperature, centre of the fits
  parameter real V0 = 1.8,                  // V, supply of the main term
  // a2 I2 - a1 I1, the current out of the mirror's VREF pin (A)
  parameter real IOUT_C0 = 6.9e-7, parameter real IOUT_C1 = -3.4e-10, parameter real IOUT_C2 = -6.2e-13,
  parameter real IOUT_S0 = 1.8e-9, parameter real IOUT_S1 = -9.3e-12, parameter real IOUT_S2 = 4.8e-14,
  // R3: the fixed string of res_array and the binary ladder of trim_ladder
  parameter real N_FIXED = 246.0,           // units of R3 in res_array, from its device list
  parameter real N_HALF = 0.5,              // units of the half segment, bypassed while HALF is high
  parameter real R_UNIT = 2.6e3,            // ohm, one res_high_po unit, L = 10 um
  parameter real R_SWITCH = 1.1e3,          // ohm, the ladder's switches at any code
  parameter real R_TC1 = 4.9e-4,            // 1/C
  parameter real R_TC2 = 1.1e-6,            // 1/C^2
  // start-up
  parameter real V_ON = 1.1,                // V, lowest supply at which the reference holds
  parameter real T_START = 100e-6,          // s, from EN high and VDD valid to within 1%
  parameter real TICK_NS = 100.0            // ns, resolution of the delay
) (
  input  real        temp_c,                // die temperature, C
  input  real        vdd,                   // supply, V
  input  logic       en,                    // enable, high to run
  input  logic [5:0] trim,                  // trim code, 0 to 63
  input  logic       half,                  // high during the trim search, VREF half a step low
  output real        vref                   // V
);
  localparam int unsigned COUNT = int'(T_START * 1.0e9 / TICK_NS);

  logic tick;
  initial tick = 1'b0;
  always #(TICK_NS / 2.0) tick = ~tick;

  logic arm, ready;
  assign arm = (en === 1'b1) && (vdd >= V_ON);
  gayvar_startup_timer #(.COUNT(COUNT)) timer (.tick(tick), .arm(arm), .ready(ready));

  real dt, dv, iout, r3;
  always @* begin
    dt = temp_c - T0;
    dv = vdd - V0;
    iout = IOUT_C0 + IOUT_C1 * dt + IOUT_C2 * dt * dt + dv * (IOUT_S0 + IOUT_S1 * dt + IOUT_S2 * dt * dt);
    r3 = (R_UNIT * (N_FIXED + real'(trim) + ((half === 1'b1) ? 0.0 : N_HALF)) + R_SWITCH) * (1.0 + R_TC1 * dt + R_TC2 * dt * dt);
    vref = (ready === 1'b1) ? r3 * iout : 0.0;
  end
endmodule
