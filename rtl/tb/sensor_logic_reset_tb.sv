// Sensor logic reset test

`timescale 1ns/1ps

module sensor_logic_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam integer OUTPUTS = 12;

  logic clk = 1'b0;
  logic rst_n;
  logic select = 1'b0;
  logic [7:0] fused = 8'h5a;
  logic start = 1'b0;
  logic [13:0] target = 14'd0;
  logic fast = 1'b0;
  logic signed [15:0] threshold = 16'sd400;
  logic [7:0] hysteresis = 8'd16;
  logic bs = 1'b0;
  logic [7:0] fuse, trim;
  logic done, error, chop, reset_n, temp_fast, valid, hot;
  logic signed [15:0] temp;

  logic [15:0] lfsr = 16'hace1;
  logic checking = 1'b0;
  logic [OUTPUTS-1:0] unknown = '0;
  integer unknown_outputs;
  integer k;

  always #(PERIOD / 2) clk = ~clk;

  sensor_logic dut (
    .clk, .rst_n, .select, .fused, .start, .target, .fuse, .done, .error,
    .fast, .threshold, .hysteresis, .temp, .temp_fast, .valid, .hot,
    .bs, .chop, .reset_n, .trim
  );

  // drive a pseudo-random bitstream 3 ns after each rising edge
  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs <= #3 lfsr[0];
  end

  // flag every output that is ever unknown while checking
  task inspect;
    begin
      if ($isunknown(chop)) unknown[0] = 1'b1;
      if ($isunknown(reset_n)) unknown[1] = 1'b1;
      if ($isunknown(trim)) unknown[2] = 1'b1;
      if ($isunknown(fuse)) unknown[3] = 1'b1;
      if ($isunknown(done)) unknown[4] = 1'b1;
      if ($isunknown(error)) unknown[5] = 1'b1;
      if ($isunknown(temp)) unknown[6] = 1'b1;
      if ($isunknown(temp_fast)) unknown[7] = 1'b1;
      if ($isunknown(valid)) unknown[8] = 1'b1;
      if ($isunknown(hot)) unknown[9] = 1'b1;
      if ($isunknown(dut.reading)) unknown[10] = 1'b1;
      if ($isunknown(dut.reader.step)) unknown[11] = 1'b1;
    end
  endtask

  always @(chop or reset_n or trim or fuse or done or error or temp or temp_fast or valid or hot or checking)
    if (checking) inspect();

  always @(posedge clk or negedge clk)
    if (checking) #1 inspect();

  // assert and release the reset away from the clock edges
  task reset_pulse(input integer clocks);
    begin
      checking = 1'b0;
      @(posedge clk);
      #300 rst_n = 1'b0;
      #1 checking = 1'b1;
      repeat (clocks) @(posedge clk);
      #300 rst_n = 1'b1;
    end
  endtask

  task pulse_start(input integer goal);
    begin
      @(posedge clk);
      #100 target = goal;
      start = 1'b1;
      @(posedge clk);
      #100 start = 1'b0;
    end
  endtask

  initial begin
    $display("releasing the reset from power-up");
    rst_n = 1'b1;
    #10 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (2) @(posedge clk);
    #300 rst_n = 1'b1;
    repeat (64) @(posedge clk);

    $display("reading in both modes");
    select = 1'b1;
    repeat (600) @(posedge clk);
    fast = 1'b1;
    repeat (300) @(posedge clk);

    $display("resetting in the middle of a fast reading");
    repeat (20) @(posedge clk);
    reset_pulse(3);
    repeat (200) @(posedge clk);

    $display("resetting in the middle of a precise reading");
    fast = 1'b0;
    repeat (400) @(posedge clk);
    reset_pulse(1);
    repeat (300) @(posedge clk);

    $display("resetting in the middle of a trim count");
    select = 1'b0;
    repeat (8) @(posedge clk);
    pulse_start(4000);
    repeat (5000) @(posedge clk);
    reset_pulse(2);
    repeat (64) @(posedge clk);

    $display("resetting after a refused target");
    pulse_start(9000);
    repeat (8) @(posedge clk);
    reset_pulse(1);
    repeat (64) @(posedge clk);

    unknown_outputs = 0;
    for (k = 0; k < OUTPUTS; k = k + 1)
      unknown_outputs = unknown_outputs + unknown[k];
    if (unknown[0]) $display("chop was unknown");
    if (unknown[1]) $display("reset_n was unknown");
    if (unknown[2]) $display("trim was unknown");
    if (unknown[3]) $display("fuse was unknown");
    if (unknown[4]) $display("done was unknown");
    if (unknown[5]) $display("error was unknown");
    if (unknown[6]) $display("temp was unknown");
    if (unknown[7]) $display("temp_fast was unknown");
    if (unknown[8]) $display("valid was unknown");
    if (unknown[9]) $display("hot was unknown");
    if (unknown[10]) $display("the pin select was unknown");
    if (unknown[11]) $display("the reader's arithmetic step was unknown");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
