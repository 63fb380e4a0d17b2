`timescale 1ns / 1fs

module aboard_tick_model #(
  // the defaults below are design values, not a fit to the transistors; the model bench fits and prints
  // the set that agrees with the macro at each corner.
  // integrator current into the capacitor, A
  parameter real I1_BASE = 13.0e-6,
  parameter real I1_BIT0 = 0.124e-6,
  parameter real I1_BIT1 = 0.248e-6,
  parameter real I1_BIT2 = 0.496e-6,
  parameter real I1_BIT3 = 0.992e-6,
  parameter real I1_BIT4 = 1.984e-6,
  parameter real I1_BIT5 = 3.968e-6,
  // (source - sink) / mean of the integrator current
  parameter real I1_ASYMMETRY = 0.0,
  // schmitt current into the timing resistor, A
  parameter real I2 = 10.3e-6,
  parameter real R = 30.0e3,
  parameter real C = 10.0e-12,
  // fixed part of the loop delay from a threshold crossing to the reversal of the capacitor, s
  parameter real TD_UPPER = 8.0e-9,
  parameter real TD_LOWER = 8.0e-9,
  // overdrive past each threshold that the comparator needs to flip, V. The ramp takes OVERDRIVE C / I to
  // build it, so the loop delay falls as the code rises.
  parameter real OVERDRIVE_UPPER = 0.0,
  parameter real OVERDRIVE_LOWER = 0.0,
  // midpoint of both thresholds against mid-rail, V
  parameter real OFFSET = 0.0,
  // integrator current added for each ampere of ifm while fm is high
  parameter real FM_RATIO = 0.25
) (
  input  logic [5:0] trim,
  input  logic       fm,
  input  real        ifm,
  output logic       clk
);

  real vc;
  real upper;
  real lower;
  real source;
  real sink;
  real half;

  function automatic real i1(input logic [5:0] code, input logic mode, input real current);
    return I1_BASE + code[0] * I1_BIT0 + code[1] * I1_BIT1 + code[2] * I1_BIT2
                   + code[3] * I1_BIT3 + code[4] * I1_BIT4 + code[5] * I1_BIT5
                   + (mode ? FM_RATIO * current : 0.0);
  endfunction

  // vc is taken about mid-rail, and clk is high while the capacitor charges
  initial begin
    upper = OFFSET + I2 * R;
    lower = OFFSET - I2 * R;
    vc = OFFSET;
    clk = 1'b0;

    forever begin
      // the code, fm and ifm are read at each reversal and held for the half period
      while ($isunknown(trim) || $isunknown(fm)) begin
        clk = 1'bx;
        @(trim or fm);
      end

      source = i1(trim, fm, ifm) * (1.0 + I1_ASYMMETRY / 2.0);
      clk = 1'b1;
      half = (upper - vc) * C / source + TD_UPPER + OVERDRIVE_UPPER * C / source;
      #(half * 1.0e9);
      vc = upper + source * TD_UPPER / C + OVERDRIVE_UPPER;

      while ($isunknown(trim) || $isunknown(fm)) begin
        clk = 1'bx;
        @(trim or fm);
      end

      sink = i1(trim, fm, ifm) * (1.0 - I1_ASYMMETRY / 2.0);
      clk = 1'b0;
      half = (vc - lower) * C / sink + TD_LOWER + OVERDRIVE_LOWER * C / sink;
      #(half * 1.0e9);
      vc = lower - sink * TD_LOWER / C - OVERDRIVE_LOWER;
    end
  end

endmodule
