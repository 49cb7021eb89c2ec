// Model testbench: fast and precise readings

`timescale 1ns / 1ps

module tb_fast_mode;

  localparam int FAST_CLOCKS = 64;
  localparam int PRECISE_CLOCKS = 256;
  localparam int LONG_CLOCKS = 8192;

  logic clk = 1'b0;
  always #500 clk = ~clk;

  logic chop = 1'b0;
  logic reset_n = 1'b1;
  logic [7:0] trim = 8'd0;
  logic bs;

  logic clear = 1'b1;
  logic fast_full, precise_full, long_full;
  real fast_mean, precise_mean, long_mean;

  leitho_model model (.clk, .reset_n, .chop, .trim, .bs);
  sinc2_mean #(.LENGTH(FAST_CLOCKS)) fast_window (.clk, .clear, .bs, .mean(fast_mean), .full(fast_full));
  sinc2_mean #(.LENGTH(PRECISE_CLOCKS)) precise_window (.clk, .clear, .bs, .mean(precise_mean), .full(precise_full));
  sinc2_mean #(.LENGTH(LONG_CLOCKS)) long_window (.clk, .clear, .bs, .mean(long_mean), .full(long_full));

  // one reading: a reset clock, then clocks with CHOP raised for the second half
  // It starts 1 ns after the falling edge that took the last bit, so that readings follow each
  // other with one reset clock between them, as the fast mode repeats every 65 clocks.
  task automatic reading(input real temp, input int clocks, input string label);
    string bits;
    real mean;
    logic full;
    model.temp_c = temp;
    chop = 1'b0;
    reset_n = 1'b0;
    clear = 1'b1;
    @(negedge clk);
    reset_n = 1'b1;
    @(posedge clk);
    clear = 1'b0;
    bits = "";
    for (int k = 0; k < clocks; k++) begin
      @(negedge clk);
      // The long reading keeps no bits, because growing an 8,192-character string is slow.
      if (clocks != LONG_CLOCKS) bits = {bits, bs ? "1" : "0"};
      if (k == clocks / 2 - 1) chop = 1'b1;
    end
    #1;
    case (clocks)
      FAST_CLOCKS: begin mean = fast_mean; full = fast_full; end
      PRECISE_CLOCKS: begin mean = precise_mean; full = precise_full; end
      LONG_CLOCKS: begin mean = long_mean; full = long_full; end
      default: $fatal(1, "no sinc2 window of %0d clocks", clocks);
    endcase
    if (!full) $fatal(1, "the %0d-clock sinc2 window did not fill", clocks);
    if (clocks == LONG_CLOCKS) $display("%s temp_c = %0.3f clocks = %0d mu = %0.10f", label, temp, clocks, mean);
    else $display("%s temp_c = %0.3f clocks = %0d mu = %0.10f bits = %s", label, temp, clocks, mean, bits);
  endtask

  initial begin
    real low, high, step, temp;
    int count, word;

    if (!($value$plusargs("low=%f", low) && $value$plusargs("high=%f", high) && $value$plusargs("step=%f", step)))
      $fatal(1, "give +low, +high and +step in C");
    if (step <= 0.0 || high < low) $fatal(1, "the sweep needs a positive step and high at least low");
    if ($value$plusargs("word=%d", word)) trim = word[7:0];
    count = $rtoi((high - low) / step + 1e-6) + 1;

    // Prime with a long reading a step below the sweep, so that every point, the first too, follows
    // a long reading a step cooler and a sweep split into pieces reads as a whole one does.
    @(negedge clk);
    #1;
    reading(low - step, LONG_CLOCKS, "prime");

    // sweep the temperature up, reading each point with every window in turn
    for (int index = 0; index < count; index++) begin
      temp = low + index * step;
      reading(temp, FAST_CLOCKS, "fast");
      reading(temp, PRECISE_CLOCKS, "precise");
      reading(temp, LONG_CLOCKS, "long");
    end
    $finish;
  end

endmodule
