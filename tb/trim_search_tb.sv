`timescale 1ns / 1fs

module trim_search_tb #(
  // model, near the macro at tt (code 32 at 1.278 MHz)
  parameter real I1_BASE = 13.0e-6,
  parameter real I1_BIT0 = 0.1205e-6,
  parameter real I1_BIT1 = 0.241e-6,
  parameter real I1_BIT2 = 0.482e-6,
  parameter real I1_BIT3 = 0.964e-6,
  parameter real I1_BIT4 = 1.928e-6,
  parameter real I1_BIT5 = 3.856e-6,
  parameter real I1_ASYMMETRY = 0.0,
  parameter real I2 = 10.3e-6,
  parameter real R = 30.4e3,
  parameter real C = 10.1e-12,
  parameter real TD_UPPER = 8.0e-9,
  parameter real TD_LOWER = 8.0e-9,
  parameter real OVERDRIVE_UPPER = 0.0,
  parameter real OVERDRIVE_LOWER = 0.0,
  parameter real OFFSET = 0.0,
  // the search runs with fm low, so this ratio never acts
  parameter real FM_RATIO = 0.25,

  // search
  parameter int TARGET = 1024,
  parameter int WINDOW = 8192,
  parameter int SETTLE = 128,
  parameter int MAX_MISS = 12,

  // expectations, -1 for none
  parameter int EXPECT_CODE = -1,
  parameter int EXPECT_ERROR = -1,

  // case
  parameter real REFERENCE_PERIOD_NS = 100.0,
  parameter real REFERENCE_PHASE_NS = 37.0,
  parameter int  CLOCK_STUCK = -1,
  parameter int  RESET_AFTER = 0,
  parameter int  SEARCHES = 1
);

  localparam int SEARCH_CYCLES = 8 * (SETTLE + WINDOW + 4) + 16;

  logic        reference = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        model_clk;
  logic        osc;
  logic [5:0]  trim;
  logic        busy;
  logic        done;
  logic        error;
  logic [15:0] count;

  int failures = 0;
  bit in_reset = 1'b1;
  bit searching = 1'b0;

  aboard_tick_model #(
    .I1_BASE(I1_BASE), .I1_BIT0(I1_BIT0), .I1_BIT1(I1_BIT1), .I1_BIT2(I1_BIT2),
    .I1_BIT3(I1_BIT3), .I1_BIT4(I1_BIT4), .I1_BIT5(I1_BIT5), .I1_ASYMMETRY(I1_ASYMMETRY),
    .I2(I2), .R(R), .C(C), .TD_UPPER(TD_UPPER), .TD_LOWER(TD_LOWER),
    .OVERDRIVE_UPPER(OVERDRIVE_UPPER), .OVERDRIVE_LOWER(OVERDRIVE_LOWER), .OFFSET(OFFSET),
    .FM_RATIO(FM_RATIO)
  ) model (
    .trim(trim),
    .fm(1'b0),
    .ifm(0.0),
    .clk(model_clk)
  );

  assign osc = CLOCK_STUCK == 0 ? 1'b0 : CLOCK_STUCK == 1 ? 1'b1 : model_clk;

  trim_search #(.WINDOW(WINDOW), .SETTLE(SETTLE), .MAX_MISS(MAX_MISS)) dut (
    .clk(reference),
    .rst_n(rst_n),
    .start(start),
    .osc(osc),
    .target(16'(TARGET)),
    .trim(trim),
    .busy(busy),
    .done(done),
    .error(error),
    .count(count)
  );

  initial begin
    #(REFERENCE_PHASE_NS);
    forever #(REFERENCE_PERIOD_NS / 2.0) reference = ~reference;
  end

  task automatic fail(input string message);
    failures++;
    $display("failure at %0.1f ns: %s", $realtime, message);
  endtask

  // own count of model edges
  // each code change opens a window SETTLE reference cycles later, as the search does;
  // the search counts through its synchroniser a few cycles later, so one edge either way is allowed
  int         since_change = 0;
  logic [5:0] window_code;
  int         window_edges = 0;
  int         own_count[64];
  bit         own_valid[64];

  always @(posedge reference) begin
    if (trim !== window_code) begin
      window_code = trim;
      since_change = 0;
      window_edges = 0;
    end else begin
      since_change++;
    end
    if (since_change == SETTLE + WINDOW && !$isunknown(window_code)) begin
      own_count[window_code] = window_edges;
      own_valid[window_code] = 1'b1;
    end
  end

  always @(posedge osc)
    if (since_change >= SETTLE && since_change < SETTLE + WINDOW) window_edges++;

  // outputs after reset, and busy against done
  // Icarus 13 takes $isunknown of a concatenation as true inside an if, so the xor reduction is used
  always @(negedge reference) begin
    if (!in_reset && (^{trim, busy, done, error, count}) === 1'bx)
      fail($sformatf("unknown output: trim %b busy %b done %b error %b count %b", trim, busy, done, error, count));
    if (busy === 1'b1 && done === 1'b1) fail("busy and done both high");
    if (!searching && !in_reset && busy === 1'b1) fail("busy high with no search running");
  end

  always @(posedge done)
    if (!searching) fail("done rose with no search running");

  task automatic check_reset_values();
    if (trim !== '0 || busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || count !== '0)
      fail($sformatf("in reset: trim %0d busy %b done %b error %b count %0d", trim, busy, done, error, count));
  endtask

  // reset edges fall between reference edges, away from them
  task automatic reset_pulse();
    @(negedge reference);
    #(REFERENCE_PERIOD_NS / 4.0);
    rst_n = 1'b0;
    in_reset = 1'b1;
    searching = 1'b0;
    #1;
    check_reset_values();
    repeat (4) @(posedge reference);
    #(REFERENCE_PERIOD_NS / 4.0);
    check_reset_values();
    rst_n = 1'b1;
    repeat (3) @(posedge reference);
    in_reset = 1'b0;
  endtask

  task automatic pulse_start();
    @(negedge reference);
    for (int code = 0; code < 64; code++) own_valid[code] = 1'b0;
    start = 1'b1;
    searching = 1'b1;
    @(negedge reference);
    start = 1'b0;
    if (busy !== 1'b1) fail("busy low after start");
    if (done !== 1'b0) fail("done high after start");
  endtask

  task automatic search();
    int cycles = 0;

    pulse_start();
    while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge reference);
      cycles++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("no done within %0d reference cycles", SEARCH_CYCLES));
      return;
    end
    if (busy !== 1'b0) fail("busy high at done");
    searching = 1'b0;

    $display("search_code = %0d", trim);
    $display("search_count = %0d", count);
    $display("search_error = %0d", error);

    if (EXPECT_CODE >= 0 && trim !== 6'(EXPECT_CODE))
      fail($sformatf("code %0d, expected %0d", trim, EXPECT_CODE));
    if (EXPECT_ERROR >= 0 && error !== 1'(EXPECT_ERROR))
      fail($sformatf("error %b, expected %0d", error, EXPECT_ERROR));
    if (!own_valid[trim])
      fail($sformatf("no window of code %0d was seen", trim));
    else if (int'(count) - own_count[trim] > 1 || own_count[trim] - int'(count) > 1)
      fail($sformatf("count %0d, own count of model edges %0d", count, own_count[trim]));
    if (error === 1'b0 && (int'(count) - TARGET > MAX_MISS || TARGET - int'(count) > MAX_MISS))
      fail($sformatf("miss of %0d counts with no error", int'(count) - TARGET));

    // done and the result hold until the next start
    repeat (16) @(negedge reference);
    if (done !== 1'b1 || busy !== 1'b0) fail("done or busy moved after the search ended");
  endtask

  initial begin
    #(REFERENCE_PERIOD_NS * 2.6);
    check_reset_values();
    rst_n = 1'b1;
    repeat (3) @(posedge reference);
    in_reset = 1'b0;

    if (RESET_AFTER > 0) begin
      pulse_start();
      repeat (RESET_AFTER) @(posedge reference);
      reset_pulse();
    end

    repeat (SEARCHES) search();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
