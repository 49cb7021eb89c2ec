// Temperature reader

`include "reading_fit.svh"

module temp_reader #(
  parameter logic [14:0]        TRIM_COUNT = `READING_TRIM_COUNT,
  parameter logic signed [39:0] P0 = `READING_P0,
  parameter logic signed [39:0] P1 = `READING_P1,
  parameter logic signed [39:0] P2 = `READING_P2,
  parameter int                 FRACTION = `READING_FRACTION,
  parameter int                 CURVE_SHIFT = `READING_CURVE_SHIFT,
  parameter logic [7:0]         HYSTERESIS_MIN = `READING_HYSTERESIS_MIN
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               fast,
  input  logic               bs,
  input  logic signed [15:0] threshold,
  input  logic        [7:0]  hysteresis,
  output logic               chop,
  output logic               reset_n,
  output logic signed [15:0] temp,
  output logic               temp_fast,
  output logic               valid,
  output logic               hot
);

  localparam logic [8:0] PRECISE_SPAN = 9'd256;
  localparam logic [8:0] FAST_SPAN = 9'd64;

  typedef enum logic [2:0] {WAIT, CURVE, TERM, SLOPE, FINISH} step_t;

  // window
  logic        running;
  logic        fast_reading;
  logic [8:0]  tick;
  logic [14:0] sum;

  logic [8:0]  now;
  logic [8:0]  span;
  logic [8:0]  half;
  logic [7:0]  weight;
  logic [14:0] total;
  logic [14:0] count;

  // polynomial
  step_t              step;
  logic               result_fast;
  logic               negative;
  logic        [14:0] magnitude;
  logic        [3:0]  position;
  logic signed [39:0] product;
  logic signed [39:0] term;

  logic signed [16:0] offset;
  logic signed [39:0] signed_product;
  logic signed [39:0] sum_word;
  logic signed [15:0] word;
  logic signed [17:0] clear_point;
  logic        [7:0]  band;

  // weigh the bit of this falling edge
  // Edge 0 starts a reading with RESET_N low, the macro's reset clock follows, and the decision of
  // counted clock k (0 to span - 1) is on BS at edge k + 2. The triangle peaks on clock half - 1,
  // the last before the chop, and clock span - 1 carries no weight.
  always_comb begin
    now = tick + 9'd1;
    span = fast_reading ? FAST_SPAN : PRECISE_SPAN;
    half = span >> 1;
    if (now < 9'd2 || now > span) weight = 8'd0;
    else if (now <= half + 9'd1) weight = 8'(now - 9'd1);
    else weight = 8'(span + 9'd1 - now);
    total = sum + (bs ? {7'd0, weight} : 15'd0);
    count = fast_reading ? total << 4 : total;
  end

  // run the windows
  // CHOP and RESET_N change on the falling edge, half a clock from the macro's registers.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      fast_reading <= 1'b0;
      tick <= 9'd0;
      sum <= 15'd0;
      chop <= 1'b0;
      reset_n <= 1'b1;
    end else if (!enable) begin
      running <= 1'b0;
      tick <= 9'd0;
      sum <= 15'd0;
      chop <= 1'b0;
      reset_n <= 1'b1;
    end else if (!running || now == span + 9'd1) begin
      running <= 1'b1;
      fast_reading <= fast;
      tick <= 9'd0;
      sum <= 15'd0;
      chop <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      tick <= now;
      sum <= total;
      if (now == 9'd1) reset_n <= 1'b1;
      if (now == half + 9'd1) chop <= 1'b1;
    end
  end

  // evaluate the reading about the trim point in Horner form, one bit of the offset a clock
  always_comb begin
    offset = $signed({2'b00, count}) - $signed({2'b00, TRIM_COUNT});
    signed_product = negative ? -product : product;
    sum_word = P0 + signed_product + (40'sd1 <<< (FRACTION - 1));
    word = 16'(sum_word >>> FRACTION);
    band = hysteresis > HYSTERESIS_MIN ? hysteresis : HYSTERESIS_MIN;
    clear_point = 18'(threshold) - $signed({10'd0, band});
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= WAIT;
      result_fast <= 1'b0;
      negative <= 1'b0;
      magnitude <= 15'd0;
      position <= 4'd0;
      product <= 40'sd0;
      term <= 40'sd0;
      temp <= 16'sd0;
      temp_fast <= 1'b0;
      valid <= 1'b0;
      hot <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (step)
        WAIT: begin
          if (enable && running && now == span) begin
            result_fast <= fast_reading;
            negative <= offset < 0;
            magnitude <= 15'(offset < 0 ? -offset : offset);
            position <= 4'd14;
            product <= 40'sd0;
            step <= CURVE;
          end
        end

        CURVE: begin
          product <= (product <<< 1) + (magnitude[position] ? P2 : 40'sd0);
          if (position == 4'd0) step <= TERM;
          else position <= position - 4'd1;
        end

        TERM: begin
          term <= P1 + (signed_product >>> CURVE_SHIFT);
          product <= 40'sd0;
          position <= 4'd14;
          step <= SLOPE;
        end

        SLOPE: begin
          product <= (product <<< 1) + (magnitude[position] ? term : 40'sd0);
          if (position == 4'd0) step <= FINISH;
          else position <= position - 4'd1;
        end

        FINISH: begin
          temp <= word;
          temp_fast <= result_fast;
          valid <= 1'b1;
          if (word >= threshold) hot <= 1'b1;
          else if (18'(word) < clear_point) hot <= 1'b0;
          step <= WAIT;
        end

        default: step <= WAIT;
      endcase
    end
  end

endmodule
