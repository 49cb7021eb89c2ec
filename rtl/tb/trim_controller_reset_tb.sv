// Trim controller reset test

`timescale 1ns/1ps

module trim_controller_reset_tb;

  localparam real PERIOD = 1000.0;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic [13:0] target = 14'd0;
  logic bs = 1'b0;
  logic chop, reset_n, done, error;
  logic [7:0] trim, fuse;

  logic [15:0] lfsr = 16'hace1;
  logic checking = 1'b0;
  logic [5:0] unknown = 6'd0;
  integer unknown_outputs;
  integer k;

  always #(PERIOD / 2) clk = ~clk;

  trim_controller dut (
    .clk(clk), .rst_n(rst_n), .start(start), .target(target), .bs(bs),
    .chop(chop), .reset_n(reset_n), .trim(trim), .fuse(fuse), .done(done), .error(error)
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
    end
  endtask

  always @(chop or reset_n or trim or fuse or done or error or checking)
    if (checking) inspect();

  always @(posedge clk or negedge clk)
    if (checking) #1 inspect();

  // assert and release the reset away from the clock edges
  task reset_pulse(input integer clocks);
    begin
      checking = 1'b0;
      @(posedge clk);
      #300 rst_n = 1'b0;
      repeat (clocks) @(posedge clk);
      #300 rst_n = 1'b1;
      checking = 1'b1;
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
    repeat (2) @(posedge clk);
    #300 rst_n = 1'b1;
    checking = 1'b1;
    repeat (64) @(posedge clk);

    $display("running a search to done");
    pulse_start(4000);
    k = 0;
    while (done !== 1'b1 && k < 70000) begin
      @(posedge clk);
      k = k + 1;
    end
    if (done !== 1'b1) $display("no done after %0d clocks", k);
    repeat (64) @(posedge clk);

    $display("resetting in the middle of a count");
    pulse_start(3000);
    repeat (5000) @(posedge clk);
    reset_pulse(3);
    repeat (64) @(posedge clk);

    $display("resetting after a refused target");
    pulse_start(9000);
    repeat (8) @(posedge clk);
    reset_pulse(1);
    repeat (64) @(posedge clk);

    unknown_outputs = 0;
    for (k = 0; k < 6; k = k + 1)
      unknown_outputs = unknown_outputs + unknown[k];
    if (unknown[0]) $display("chop was unknown");
    if (unknown[1]) $display("reset_n was unknown");
    if (unknown[2]) $display("trim was unknown");
    if (unknown[3]) $display("fuse was unknown");
    if (unknown[4]) $display("done was unknown");
    if (unknown[5]) $display("error was unknown");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
