module trim_search #(
  parameter int WINDOW = 8192,
  parameter int SETTLE = 128,
  parameter int MAX_MISS = 12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        osc,
  input  logic [15:0] target,
  output logic [5:0]  trim,
  output logic        busy,
  output logic        done,
  output logic        error,
  output logic [15:0] count
);

  localparam int LONGEST = WINDOW > SETTLE ? WINDOW : SETTLE;
  localparam int TIMER_BITS = $clog2(LONGEST + 1);
  localparam logic [TIMER_BITS-1:0] WINDOW_LAST = TIMER_BITS'(WINDOW - 1);
  localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE > 1 ? SETTLE - 1 : 0);

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DECIDING, FINISHING} state_t;

  // reset release
  // rst_n clears every flop at once, but leaves them two reference edges later
  // through its own synchroniser, so no flop comes out of reset near a clock edge
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // osc synchroniser and rising-edge detector
  logic [2:0] osc_sync;
  logic       osc_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) osc_sync <= '0;
    else osc_sync <= {osc_sync[1:0], osc};

  assign osc_rise = osc_sync[1] & ~osc_sync[2];

  // search state
  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [15:0]           edges;
  logic [2:0]            bit_index;
  logic [5:0]            code;
  logic [15:0]           below;
  logic [15:0]           above;
  logic                  floor_window;
  logic                  zero_seen;

  // trial decision
  logic       keep;
  logic [5:0] kept;
  logic [5:0] next_trial;

  assign keep = edges <= target;
  assign kept = keep ? trim : code;
  assign next_trial = kept | (6'd1 << (bit_index - 3'd1));

  // choice between the code and the next one up, and its error
  // the next code up is always the last trial that was rejected, so its count is already in above;
  // above is nearer when above - target < target - below, compared as a sum to save two subtractors
  logic        take_above;
  logic [5:0]  final_code;
  logic [15:0] final_count;
  logic        final_error;

  always_comb begin
    take_above = code != 6'd63 && 17'(above) + 17'(below) < {target, 1'b0};
    final_code = take_above ? code + 6'd1 : code;
    final_count = take_above ? above : below;
    final_error = zero_seen
               || (final_code == 6'd63 && final_count < target)
               || (final_code == 6'd0 && final_count > target)
               || 17'(final_count) > 17'(target) + 17'(MAX_MISS)
               || 17'(final_count) + 17'(MAX_MISS) < 17'(target);
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      timer <= '0;
      edges <= '0;
      bit_index <= '0;
      code <= '0;
      below <= '0;
      above <= '0;
      floor_window <= 1'b0;
      zero_seen <= 1'b0;
      trim <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
      count <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            bit_index <= 3'd5;
            code <= '0;
            floor_window <= 1'b0;
            zero_seen <= 1'b0;
            trim <= 6'b100000;
            busy <= 1'b1;
            done <= 1'b0;
            error <= 1'b0;
            count <= '0;
            timer <= SETTLE_LAST;
            state <= SETTLING;
          end

        SETTLING: begin
          edges <= '0;
          if (timer == 0) begin
            timer <= WINDOW_LAST;
            state <= COUNTING;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        COUNTING: begin
          if (osc_rise && edges != 16'hffff) edges <= edges + 1'b1;
          if (timer == 0) state <= DECIDING;
          else timer <= timer - 1'b1;
        end

        DECIDING: begin
          timer <= SETTLE_LAST;
          state <= SETTLING;
          if (edges == 0) zero_seen <= 1'b1;

          if (floor_window) begin
            below <= edges;
            state <= FINISHING;
          end else begin
            code <= kept;
            if (keep) below <= edges;
            else above <= edges;

            if (bit_index != 0) begin
              bit_index <= bit_index - 1'b1;
              trim <= next_trial;
            end else if (kept == 0) begin
              // no bit was kept, so code 0 gets a window of its own
              floor_window <= 1'b1;
              trim <= '0;
            end else begin
              state <= FINISHING;
            end
          end
        end

        FINISHING: begin
          trim <= final_code;
          count <= final_count;
          error <= final_error;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
