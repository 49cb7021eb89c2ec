// Model testbench: a trim, then readings through the sensor logic

`timescale 1ns / 1ps

module tb_read;

  localparam int TRIM_CLOCKS = 8 * 8194 + 64;
  localparam int READ_CLOCKS = 4 * 257 + 64;

  logic clk = 1'b0;
  always #500 clk = ~clk;

  logic rst_n = 1'b1;
  logic select = 1'b0;
  logic [7:0] fused = 8'd0;
  logic start = 1'b0;
  logic [13:0] target = 14'd0;
  logic fast = 1'b0;
  logic signed [15:0] threshold = 16'sd1360;
  logic [7:0] hysteresis = 8'd32;
  logic bs, chop, reset_n, done, error, temp_fast, valid, hot;
  logic [7:0] fuse, trim;
  logic signed [15:0] temp;

  sensor_logic logic_block (.clk, .rst_n, .select, .fused, .start, .target, .fuse, .done, .error,
                            .fast, .threshold, .hysteresis, .temp, .temp_fast, .valid, .hot,
                            .bs, .chop, .reset_n, .trim);
  leitho_model model (.clk, .reset_n, .chop, .trim, .bs);

  initial begin
    int code, words, clocks, value;
    real die;

    if (!$value$plusargs("target=%d", code)) $fatal(1, "give +target, the trim count for 30 C");
    if (!$value$plusargs("temp=%f", die)) $fatal(1, "give +temp, the die temperature in C");
    fast = $test$plusargs("fast");
    if ($value$plusargs("threshold=%d", value)) threshold = value[15:0];
    if ($value$plusargs("hysteresis=%d", value)) hysteresis = value[7:0];

    // trim at 30 C and fuse the word
    #10 rst_n = 1'b0;
    #2300 rst_n = 1'b1;
    model.temp_c = 30.0;
    target = code[13:0];
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    clocks = 0;
    while (!done && clocks < TRIM_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end
    if (!done || error) $fatal(1, "the trim did not finish");
    fused = fuse;
    $display("trim temp_c = 30.000 target = %0d word = %0d", code, fuse);

    // read three words at the die temperature after the first whole one
    model.temp_c = die;
    select = 1'b1;
    words = 0;
    clocks = 0;
    while (words < 4 && clocks < READ_CLOCKS) begin
      @(posedge clk);
      clocks++;
      if (valid) begin
        words++;
        if (words > 1)
          $display("read mode = %0s temp_c = %0.3f word = %0d hot = %0d threshold = %0d hysteresis = %0d",
                   temp_fast ? "fast" : "precise", die, temp, hot, threshold, hysteresis);
      end
    end
    if (words < 4) $fatal(1, "only %0d words in %0d clocks", words, clocks);
    $finish;
  end

endmodule
