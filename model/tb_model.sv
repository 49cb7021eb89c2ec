// Model testbench: production trim and readings

`timescale 1ns / 1ps

module tb_model;

  localparam int TRIM_CLOCKS = 8 * 8193 + 64;
  localparam int LONG_CLOCKS = 8192;

  logic clk = 1'b0;
  always #500 clk = ~clk;

  // controller
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [13:0] target = 14'd0;
  logic controller_chop, controller_reset_n, done, error;
  logic [7:0] controller_trim, fuse;

  // pins of the macro, from the controller during a trim and from the bench during a reading
  logic bench = 1'b1;
  logic bench_chop = 1'b0;
  logic bench_reset_n = 1'b1;
  logic [7:0] bench_trim = 8'd0;
  logic chop, reset_n, bs;
  logic [7:0] trim;
  assign chop = bench ? bench_chop : controller_chop;
  assign reset_n = bench ? bench_reset_n : controller_reset_n;
  assign trim = bench ? bench_trim : controller_trim;

  logic clear = 1'b1;
  logic full, long_full;
  real mean, long_mean;

  trim_controller controller (.clk, .rst_n, .start, .target, .bs, .chop(controller_chop),
                              .reset_n(controller_reset_n), .trim(controller_trim), .fuse, .done, .error);
  leitho_model model (.clk, .reset_n, .chop, .trim, .bs);
  sinc2_mean #(.LENGTH(256)) window (.clk, .clear, .bs, .mean, .full);
  sinc2_mean #(.LENGTH(LONG_CLOCKS)) long_window (.clk, .clear, .bs, .mean(long_mean), .full(long_full));

  // one reading: a reset clock, then 256 (or LONG_CLOCKS) clocks with CHOP raised for the second half
  // The bench's pins change on the falling edge, half a clock from the macro's registers.
  task automatic reading(input real temp, input logic [7:0] word, input string label, input bit long = 1'b0);
    string bits;
    int clocks;
    clocks = long ? LONG_CLOCKS : 256;
    @(negedge clk);
    model.temp_c = temp;
    bench_trim = word;
    bench_chop = 1'b0;
    bench_reset_n = 1'b0;
    clear = 1'b1;
    @(negedge clk);
    bench_reset_n = 1'b1;
    @(posedge clk);
    clear = 1'b0;
    bits = "";
    for (int k = 0; k < clocks; k++) begin
      @(negedge clk);
      bits = {bits, bs ? "1" : "0"};
      if (k == clocks / 2 - 1) bench_chop = 1'b1;
    end
    #1;
    if (!(long ? long_full : full)) $fatal(1, "the sinc2 window did not fill");
    $display("%s temp_c = %0.3f word = %0d mu = %0.10f bits = %s", label, temp, word, long ? long_mean : mean, bits);
  endtask

  // the sensor bench's start: a reset clock, then clocks with CHOP low
  task automatic trace_nodes(input real temp, input int clocks);
    @(negedge clk);
    model.temp_c = temp;
    bench_trim = 8'd0;
    bench_chop = 1'b0;
    bench_reset_n = 1'b0;
    @(negedge clk);
    bench_reset_n = 1'b1;
    // The model sets each node to its value at the end of a phase as the phase begins.
    for (int k = 1; k <= clocks; k++) begin
      @(posedge clk);
      #4;
      $display("node clock = %0d phase = 1 bs = %0d ve1 = %0.9f ve8 = %0.9f", k, bs, model.ve1, model.ve8);
      @(negedge clk);
      #1;
      $display("node clock = %0d phase = 2 bs = %0d ve1 = %0.9f ve8 = %0.9f", k, bs, model.ve1, model.ve8);
    end
  endtask

  // count BS over 8,192 clocks after a reset clock, CHOP high for the second half, as a trial does
  task automatic count_word(input logic [7:0] word);
    int ones;
    @(negedge clk);
    bench_trim = word;
    bench_chop = 1'b0;
    bench_reset_n = 1'b0;
    @(negedge clk);
    bench_reset_n = 1'b1;
    ones = 0;
    for (int k = 0; k < 8192; k++) begin
      @(negedge clk);
      ones += bs;
      if (k == 4095) bench_chop = 1'b1;
    end
    $display("count word = %0d count = %0d", word, ones);
  endtask

  // the production trim at one temperature, through the controller
  task automatic production_trim(input real temp, input int code);
    int clocks;
    model.temp_c = temp;
    target = code[13:0];
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    bench = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    clocks = 0;
    while (!done && clocks < TRIM_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end
    if (!done) $fatal(1, "the trim did not finish in %0d clocks", TRIM_CLOCKS);
    if (error) $fatal(1, "the controller refused target %0d", code);
    $display("trim temp_c = %0.3f target = %0d word = %0d clocks = %0d", temp, code, fuse, clocks);
    bench = 1'b1;
  endtask

  initial begin
    int code, word;
    real temp, low, high, step;
    bit sweep_long;

    // +target and +trim_temp trim first; +word sets the word otherwise
    if ($value$plusargs("target=%d", code)) begin
      if (!$value$plusargs("trim_temp=%f", temp)) $fatal(1, "+target needs +trim_temp");
      production_trim(temp, code);
      word = fuse;
      if ($test$plusargs("count")) count_word(word[7:0]);
    end else if (!$value$plusargs("word=%d", word)) begin
      word = 0;
    end

    // trace the core nodes at the end of each phase for +nodes clocks at +temp
    if ($value$plusargs("nodes=%d", code)) begin
      if (!$value$plusargs("temp=%f", temp)) $fatal(1, "+nodes needs +temp");
      trace_nodes(temp, code);
    end else if ($value$plusargs("temp=%f", temp)) begin
      reading(temp, word[7:0], "reading", $test$plusargs("long"));
    end else if ($value$plusargs("low=%f", low) && $value$plusargs("high=%f", high)
                 && $value$plusargs("step=%f", step)) begin
      // +sweep_long takes every reading of the sweep over LONG_CLOCKS
      sweep_long = $test$plusargs("sweep_long");
      for (temp = low; temp <= high + 1e-6; temp += step) begin
        reading(temp, word[7:0], "after", sweep_long);
        reading(temp, 8'd0, "before", sweep_long);
      end
    end
    $finish;
  end

endmodule
