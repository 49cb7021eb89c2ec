// Trim controller

module trim_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [13:0] target,
  input  logic        bs,
  output logic        chop,
  output logic        reset_n,
  output logic [7:0]  trim,
  output logic [7:0]  fuse,
  output logic        done,
  output logic        error,
  output logic        busy
);

  localparam logic [13:0] FULL_SCALE = 14'd8192;

  // Falling edges are counted from the one in the reset clock. The bit of counted clock k
  // (1 to 8192) reaches bs_sample at the rise after it and is read at falling edge k + 1.
  localparam logic [13:0] TICK_CHOP_HIGH = 14'd4096;
  localparam logic [13:0] TICK_CHOP_LOW = 14'd8192;
  localparam logic [13:0] TICK_LAST = 14'd8193;

  typedef enum logic [1:0] {IDLE, CLEAR, COUNT} state_t;

  state_t      state;
  logic        bs_sample;
  logic [13:0] tick;
  logic [13:0] count;
  logic [13:0] goal;
  logic        above;
  logic [7:0]  kept;
  logic [6:0]  probe;
  logic [7:0]  best;
  logic [13:0] best_distance;

  logic [13:0] total;
  logic        high;
  logic [13:0] distance;
  logic        nearer;
  logic [7:0]  best_next;
  logic [7:0]  kept_next;
  logic [6:0]  probe_next;

  assign busy = state != IDLE;

  // sample the bitstream
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) bs_sample <= 1'b0;
    else bs_sample <= bs;

  // judge the finished count
  always_comb begin
    total = count + {13'd0, bs_sample};
    high = total > goal;
    distance = high ? total - goal : goal - total;
    nearer = probe == 7'd0 || distance < best_distance;
    best_next = nearer ? trim : best;

    if (probe == 7'd0) begin
      kept_next = {~high, 7'd0};
      probe_next = 7'b1000000;
    end else begin
      kept_next = high == above ? kept | {1'b0, probe} : kept;
      probe_next = probe >> 1;
    end
  end

  // sequence the trials
  // CHOP, RESET_N and TRIM change on the falling edge because the macro registers CHOP and
  // RESET_N on the rising edge, delayed through its phase generator by several nanoseconds.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      tick <= 14'd0;
      count <= 14'd0;
      goal <= 14'd0;
      above <= 1'b0;
      kept <= 8'd0;
      probe <= 7'd0;
      best <= 8'd0;
      best_distance <= 14'd0;
      chop <= 1'b0;
      reset_n <= 1'b1;
      trim <= 8'd0;
      fuse <= 8'd0;
      done <= 1'b0;
      error <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            done <= 1'b0;
            error <= 1'b0;
            fuse <= 8'd0;
            trim <= 8'd0;
            chop <= 1'b0;
            if (target > FULL_SCALE) begin
              error <= 1'b1;
              done <= 1'b1;
            end else begin
              goal <= target;
              kept <= 8'd0;
              probe <= 7'd0;
              reset_n <= 1'b0;
              state <= CLEAR;
            end
          end
        end

        CLEAR: begin
          reset_n <= 1'b1;
          tick <= 14'd1;
          count <= 14'd0;
          state <= COUNT;
        end

        COUNT: begin
          tick <= tick + 14'd1;

          // skip the reset clock's bit
          if (tick != 14'd1) count <= total;

          if (tick == TICK_CHOP_HIGH) chop <= 1'b1;
          if (tick == TICK_CHOP_LOW) chop <= 1'b0;

          if (tick == TICK_LAST) begin
            best <= best_next;
            if (nearer) best_distance <= distance;
            if (probe == 7'd0) above <= high;

            if (probe == 7'd1) begin
              fuse <= best_next;
              trim <= best_next;
              done <= 1'b1;
              state <= IDLE;
            end else begin
              kept <= kept_next;
              probe <= probe_next;
              trim <= kept_next | {1'b0, probe_next};
              reset_n <= 1'b0;
              state <= CLEAR;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
