`timescale 1ns / 1fs

module trim_search_reset_tb;

  localparam int OUTPUT_BITS = 25;
  localparam int SEARCH_CYCLES = 20000;
  // seven windows of 8192 + 128 cycles and the finishing steps
  localparam int WHOLE_SEARCH_CYCLES = 7 * (8192 + 128) + 16;

  logic        reference = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        osc;
  logic [5:0]  trim;
  logic        busy;
  logic        done;
  logic        error;
  logic [15:0] count;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  bit   checking = 1'b0;
  int   failures = 0;
  int   samples = 0;

  // model at the bench's mid-span values
  aboard_tick_model #(
    .I1_BASE(13.0e-6), .I1_BIT0(0.1205e-6), .I1_BIT1(0.241e-6), .I1_BIT2(0.482e-6),
    .I1_BIT3(0.964e-6), .I1_BIT4(1.928e-6), .I1_BIT5(3.856e-6),
    .I2(10.3e-6), .R(30.4e3), .C(10.1e-12), .TD_UPPER(8.0e-9), .TD_LOWER(8.0e-9)
  ) model (
    .trim(trim),
    .fm(1'b0),
    .ifm(0.0),
    .clk(osc)
  );

  trim_search dut (
    .clk(reference),
    .rst_n(rst_n),
    .start(start),
    .osc(osc),
    .target(16'd1024),
    .trim(trim),
    .busy(busy),
    .done(done),
    .error(error),
    .count(count)
  );

  initial forever #50 reference = ~reference;

  assign outputs = {trim, busy, done, error, count};

  // every output bit that is ever unknown once reset has been asserted counts once
  always @(reference or outputs) begin
    #1;
    if (checking) begin
      samples++;
      for (int index = 0; index < OUTPUT_BITS; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) ever_unknown[index] = 1'b1;
    end
  end

  task automatic expect_reset_values(input string when);
    if (trim !== '0 || busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || count !== '0) begin
      failures++;
      $display("failure %s: trim %b busy %b done %b error %b count %b", when, trim, busy, done, error, count);
    end
  endtask

  // edges of rst_n fall between reference edges
  task automatic reset_pulse(input string when);
    #20 rst_n = 1'b0;
    #2 expect_reset_values({"just after reset ", when});
    repeat (5) @(posedge reference);
    expect_reset_values({"in reset ", when});
    #30 rst_n = 1'b1;
  endtask

  task automatic wait_done(input string when);
    int cycles = 0;
    while (done !== 1'b1 && cycles < WHOLE_SEARCH_CYCLES) begin
      @(posedge reference);
      cycles++;
    end
    #1;
    if (done !== 1'b1) begin
      failures++;
      $display("failure %s: no done within %0d reference cycles", when, WHOLE_SEARCH_CYCLES);
    end
    $display("search_code = %0d", trim);
    $display("search_count = %0d", count);
    $display("search_error = %0d", error);
  endtask

  int unknown_outputs;
  logic [5:0]  ordinary_trim;
  logic [15:0] ordinary_count;

  initial begin
    // power-up with every flop unknown, then reset with start low
    #230;
    checking = 1'b1;
    reset_pulse("at power-up");
    repeat (20) @(posedge reference);

    // into the third trial, then reset again
    @(negedge reference) start = 1'b1;
    @(negedge reference) start = 1'b0;
    if (busy !== 1'b1) begin
      failures++;
      $display("failure: busy low after start");
    end
    repeat (SEARCH_CYCLES) @(posedge reference);
    reset_pulse("during a search");
    repeat (20) @(posedge reference);

    // reset with start held high, dropped before the synchroniser releases
    start = 1'b1;
    reset_pulse("with start high");
    @(negedge reference) start = 1'b0;
    repeat (200) @(posedge reference);

    // a whole search from a start pulse, which the next case must repeat
    @(negedge reference) start = 1'b1;
    @(negedge reference) start = 1'b0;
    wait_done("after a start pulse");
    ordinary_trim = trim;
    ordinary_count = count;
    repeat (20) @(posedge reference);

    // start held high through the release of reset: the search must wait for the synchroniser, start on the
    // first edge after it, and then run exactly as from a start pulse
    @(negedge reference) start = 1'b1;
    reset_pulse("with start held through the release");
    repeat (2) @(posedge reference);
    #1 expect_reset_values("before the synchroniser releases, start high");
    @(posedge reference);
    #1 if (busy !== 1'b1 || done !== 1'b0 || trim !== 6'b100000) begin
      failures++;
      $display("failure: no search began on the first edge after the release: trim %b busy %b done %b",
               trim, busy, done);
    end
    repeat (8) @(negedge reference);
    start = 1'b0;
    wait_done("with start held through the release");
    // the window opens at another phase of the oscillator, so the count may differ by one edge
    if (trim !== ordinary_trim || error !== 1'b0 || count > ordinary_count + 16'd1 || count + 16'd1 < ordinary_count) begin
      failures++;
      $display("failure: start held through the release gave code %0d count %0d error %b, a start pulse code %0d count %0d",
               trim, count, error, ordinary_trim, ordinary_count);
    end
    repeat (200) @(posedge reference);
    #1 if (busy !== 1'b0 || done !== 1'b1) begin
      failures++;
      $display("failure: a second search began after start was dropped: busy %b done %b", busy, done);
    end

    unknown_outputs = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) unknown_outputs += ever_unknown[index];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
