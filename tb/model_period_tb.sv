`timescale 1ns / 1fs

module model_period_tb #(
  parameter real I1_BASE = 13.0e-6,
  parameter real I1_BIT0 = 0.124e-6,
  parameter real I1_BIT1 = 0.248e-6,
  parameter real I1_BIT2 = 0.496e-6,
  parameter real I1_BIT3 = 0.992e-6,
  parameter real I1_BIT4 = 1.984e-6,
  parameter real I1_BIT5 = 3.968e-6,
  parameter real I1_ASYMMETRY = 0.0,
  parameter real I2 = 10.3e-6,
  parameter real R = 30.0e3,
  parameter real C = 10.0e-12,
  parameter real TD_UPPER = 8.0e-9,
  parameter real TD_LOWER = 8.0e-9,
  parameter real OVERDRIVE_UPPER = 0.0,
  parameter real OVERDRIVE_LOWER = 0.0,
  parameter real OFFSET = 0.0,
  parameter real FM_RATIO = 0.25,
  parameter int  TRIM = 32,
  parameter bit  FM = 1'b0,
  parameter real IFM = 0.0,
  parameter int  PERIODS = 8
);

  logic [5:0] trim = TRIM;
  logic       fm = FM;
  real        ifm = IFM;
  logic       clk;
  realtime    first;
  realtime    last;
  realtime    fall;

  aboard_tick_model #(
    .I1_BASE(I1_BASE), .I1_BIT0(I1_BIT0), .I1_BIT1(I1_BIT1), .I1_BIT2(I1_BIT2),
    .I1_BIT3(I1_BIT3), .I1_BIT4(I1_BIT4), .I1_BIT5(I1_BIT5), .I1_ASYMMETRY(I1_ASYMMETRY),
    .I2(I2), .R(R), .C(C), .TD_UPPER(TD_UPPER), .TD_LOWER(TD_LOWER),
    .OVERDRIVE_UPPER(OVERDRIVE_UPPER), .OVERDRIVE_LOWER(OVERDRIVE_LOWER), .OFFSET(OFFSET),
    .FM_RATIO(FM_RATIO)
  ) model (
    .trim(trim),
    .fm(fm),
    .ifm(ifm),
    .clk(clk)
  );

  // the first period starts from mid-rail, so two are skipped
  initial begin
    repeat (3) @(posedge clk);
    first = $realtime;
    @(negedge clk);
    fall = $realtime;
    repeat (PERIODS) @(posedge clk);
    last = $realtime;
    $display("period_ns = %.6f", (last - first) / PERIODS);
    $display("high_ns = %.6f", fall - first);
    $display("freq_mhz = %.9f", 1.0e3 * PERIODS / (last - first));
    $finish;
  end

  initial begin
    #(1.0e6);
    $display("model_period_tb: no clock within 1 ms");
    $fatal(1);
  end

endmodule
