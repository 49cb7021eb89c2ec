// Trim controller testbench

`timescale 1ns/1ps

module trim_controller_tb;

  // reading line of the product, given by benches/trim_logic.py from the reading fit
  parameter real READING_A = 0.0;
  parameter real READING_B = 0.0;

  localparam real PERIOD = 1000.0;
  localparam integer COUNT_CLOCKS = 8192;
  localparam integer HALF_CLOCKS = COUNT_CLOCKS / 2;
  localparam integer TRIALS = 8;
  localparam integer RUN_LIMIT = TRIALS * (COUNT_CLOCKS + 4) + 16;

  // bitstream sources
  localparam integer MODEL = 0;
  localparam integer ONES = 1;
  localparam integer FRAME = 2;
  localparam integer EDGES = 3;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic [13:0] target = 14'd0;
  logic model_bs;
  logic script_bs = 1'b0;
  logic bs;
  logic chop, reset_n, done, error;
  logic [7:0] trim, fuse;

  integer source = MODEL;
  integer failures = 0;

  // what the macro saw in the present search
  integer phase = -1;
  integer trials = 0;
  integer window_count = 0;
  logic [7:0] window_word = 8'd0;
  logic [7:0] words [0:TRIALS];
  integer counts [0:TRIALS];

  always #(PERIOD / 2) clk = ~clk;

  leitho_model model (.clk(clk), .reset_n(reset_n), .chop(chop), .trim(trim), .bs(model_bs));

  assign bs = source == MODEL ? model_bs : script_bs;

  trim_controller dut (
    .clk(clk), .rst_n(rst_n), .start(start), .target(target), .bs(bs),
    .chop(chop), .reset_n(reset_n), .trim(trim), .fuse(fuse), .done(done), .error(error)
  );

  // count every failure and print the first few
  task fail(input string message);
    begin
      failures = failures + 1;
      if (failures <= 20) $display("FAIL at %0d us: %0s", $time / 1000, message);
      if (failures == 20) $display("further failures are counted but not printed");
    end
  endtask

  // follow each count at the rising edge, where the macro registers RESET_N and CHOP
  always @(posedge clk) begin
    if (phase == COUNT_CLOCKS) begin
      if (chop !== 1'b0) fail("chop still high in the clock after the count");
      if (trials <= TRIALS) begin
        words[trials] = window_word;
        counts[trials] = window_count;
      end
      trials = trials + 1;
      phase = -1;
    end

    if (reset_n === 1'b0) begin
      if (phase == 0) fail("reset_n low for more than one clock");
      else if (phase > 0) fail($sformatf("count cut short after %0d clocks", phase));
      phase = 0;
      window_word = trim;
      window_count = 0;
    end else if (reset_n !== 1'b1) begin
      fail("reset_n unknown");
    end else if (phase >= 0) begin
      phase = phase + 1;
      if (trim !== window_word) fail($sformatf("trim changed to %h in counted clock %0d", trim, phase));
      if (chop !== (phase > HALF_CLOCKS)) fail($sformatf("chop is %b in counted clock %0d", chop, phase));
    end

    // drive the scripted bitstream 3 ns after the edge, as the macro does
    case (source)
      ONES: script_bs <= #3 1'b1;
      FRAME: script_bs <= #3 !(phase >= 1 && phase <= COUNT_CLOCKS);
      EDGES: script_bs <= #3 phase == 1 || phase == HALF_CLOCKS || phase == HALF_CLOCKS + 1 || phase == COUNT_CLOCKS;
      default: script_bs <= #3 1'b0;
    endcase
  end

  // count BS in the middle of each counted clock
  always @(negedge clk)
    if (phase >= 1 && phase <= COUNT_CLOCKS && bs === 1'b1) window_count = window_count + 1;

  function integer target_code(input real temp);
    target_code = $rtoi(COUNT_CLOCKS * (temp - READING_B) / READING_A + 0.5);
  endfunction

  function integer distance(input integer count, input integer goal);
    distance = count > goal ? count - goal : goal - count;
  endfunction

  task pulse_start(input integer goal);
    begin
      @(posedge clk);
      #100 target = goal;
      start = 1'b1;
      @(posedge clk);
      #100 start = 1'b0;
    end
  endtask

  // run one search and check it against a reference search on the observed counts
  task search(input string label, input integer goal);
    integer clocks;
    integer t;
    integer nearest;
    logic above;
    logic [7:0] kept;
    logic [7:0] expected;
    string listing;
    begin
      phase = -1;
      trials = 0;
      pulse_start(goal);

      clocks = 0;
      while (done !== 1'b1 && clocks < RUN_LIMIT) begin
        @(posedge clk);
        clocks = clocks + 1;
        if (error !== 1'b0) fail($sformatf("error is %b during the search", error));
        if (done !== 1'b0 && done !== 1'b1) fail("done unknown during the search");
      end
      if (done !== 1'b1) fail($sformatf("no done after %0d clocks", clocks));

      if (trials != TRIALS) fail($sformatf("%0d counts in place of %0d", trials, TRIALS));

      // check the trial words against the reference search
      if (trials >= TRIALS) begin
        above = counts[0] > goal;
        kept = above ? 8'h00 : 8'h80;
        if (words[0] !== 8'h00) fail($sformatf("trial 1 word %h in place of 00", words[0]));
        for (t = 1; t < TRIALS; t = t + 1) begin
          expected = kept | (8'h80 >> t);
          if (words[t] !== expected)
            fail($sformatf("trial %0d word %h in place of %h", t + 1, words[t], expected));
          if ((counts[t] > goal) == above) kept = expected;
        end

        // check the fuse word against the nearest tested count
        nearest = 0;
        for (t = 1; t < TRIALS; t = t + 1)
          if (distance(counts[t], goal) < distance(counts[nearest], goal)) nearest = t;
        if (fuse !== words[nearest])
          fail($sformatf("fuse %h in place of %h, the word of trial %0d", fuse, words[nearest], nearest + 1));

        listing = "";
        for (t = 0; t < TRIALS; t = t + 1)
          listing = {listing, $sformatf(" %h:%0d", words[t], counts[t])};
        $display("%0s, target %0d: words and counts%0s, fuse %h", label, goal, listing, fuse);
      end

      if (error !== 1'b0) fail("error set at the end of a search");

      // check the pins left after done
      repeat (16) begin
        @(posedge clk);
        if (done !== 1'b1) fail("done did not stay high");
        if (trim !== fuse) fail($sformatf("trim %h differs from fuse %h after done", trim, fuse));
        if (chop !== 1'b0) fail("chop high after done");
        if (reset_n !== 1'b1) fail("reset_n low after done");
      end
    end
  endtask

  // search on the model at a die temperature, for a known temperature
  task model_search(input real die_c, input real known_c);
    begin
      source = MODEL;
      model.temp_c = die_c;
      search($sformatf("die %0.1f C, known %0.1f C", die_c, known_c), target_code(known_c));
    end
  endtask

  // search on a scripted bitstream
  task script_search(input integer kind, input string label, input integer goal);
    begin
      source = kind;
      search(label, goal);
    end
  endtask

  // start with a refused target
  task refused(input integer goal);
    integer clocks;
    begin
      source = MODEL;
      phase = -1;
      trials = 0;
      pulse_start(goal);
      clocks = 0;
      while (done !== 1'b1 && clocks < 4) begin
        @(posedge clk);
        clocks = clocks + 1;
      end
      if (done !== 1'b1) fail($sformatf("no done for target %0d", goal));
      if (error !== 1'b1) fail($sformatf("error not set for target %0d", goal));
      repeat (COUNT_CLOCKS + 16) begin
        @(posedge clk);
        if (trim !== 8'h00 || fuse !== 8'h00)
          fail($sformatf("trim %h and fuse %h for target %0d", trim, fuse, goal));
        if (error !== 1'b1 || done !== 1'b1) fail($sformatf("error or done dropped for target %0d", goal));
      end
      if (trials != 0 || phase != -1) fail($sformatf("a count ran for target %0d", goal));
      $display("target %0d: refused with error %b, done %b, trim %h, fuse %h", goal, error, done, trim, fuse);
    end
  endtask

  initial begin
    if (READING_A <= 0.0) $fatal(1, "READING_A and READING_B are not set");
    rst_n = 1'b1;
    #10 rst_n = 1'b0;
    #(2.3 * PERIOD) rst_n = 1'b1;

    $display("searching on the model");
    model_search(30.0, 30.0);
    model_search(30.0, 34.0);
    model_search(30.0, 26.0);
    model_search(-40.0, -37.0);
    model_search(105.0, 102.0);
    model_search(30.0, 50.0);

    $display("searching on scripted bitstreams");
    script_search(ONES, "BS high in every clock", 8192);
    script_search(ONES, "BS high in every clock", 8191);
    script_search(FRAME, "BS high outside the counts", 0);
    script_search(EDGES, "BS high in the first, middle two and last counted clocks", 3);

    $display("refusing targets above 8192");
    refused(8193);
    refused(16383);

    $display("searching after a refused target");
    model_search(30.0, 31.0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
