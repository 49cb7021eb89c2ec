// Temperature reader testbench

`timescale 1ns/1ps

module temp_reader_tb;

  localparam real PERIOD = 1000.0;

  // the word comes this many clocks after the window's last counted clock
  localparam integer WORD_LATENCY = 32;

  // bitstream sources
  localparam integer MODEL = 0;
  localparam integer SCRIPT = 1;

  // scripted patterns, by counted clock of the window
  localparam integer ZEROS = 0;
  localparam integer ONES = 1;
  localparam integer FIRST_HALF = 2;
  localparam integer PEAK = 3;
  localparam integer FIRST = 4;
  localparam integer LAST_WEIGHTED = 5;
  localparam integer LAST = 6;
  localparam integer RESET_CLOCK = 7;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic select = 1'b0;
  logic [7:0] fused = 8'd0;
  logic start = 1'b0;
  logic [13:0] target = 14'd0;
  logic fast = 1'b0;
  logic signed [15:0] threshold = 16'sd1200;
  logic [7:0] hysteresis = 8'd32;
  logic model_bs;
  logic script_bs = 1'b0;
  logic bs;
  logic [7:0] fuse, trim;
  logic done, error, chop, reset_n, temp_fast, valid, hot;
  logic signed [15:0] temp;

  integer clock = 0;
  integer source = MODEL;
  integer pattern = ZEROS;
  string label = "start";
  integer failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  leitho_model model (.clk(clk), .reset_n(reset_n), .chop(chop), .trim(trim), .bs(model_bs));

  assign bs = source == MODEL ? model_bs : script_bs;

  sensor_logic dut (
    .clk, .rst_n, .select, .fused, .start, .target, .fuse, .done, .error,
    .fast, .threshold, .hysteresis, .temp, .temp_fast, .valid, .hot,
    .bs, .chop, .reset_n, .trim
  );

  task fail(input string message);
    begin
      failures = failures + 1;
      if (failures <= 30) $display("FAIL at clock %0d (%0s): %0s", clock, label, message);
      if (failures == 30) $display("further failures are counted but not printed");
    end
  endtask

  // follow the windows as the macro registers RESET_N and CHOP
  integer counted = -2;
  integer span = 256;
  logic window_fast = 1'b0;
  string bits = "";
  logic fast_at_fall = 1'b0;
  integer last_clock = -1;

  // finished windows waiting for their word
  string queue_bits [$];
  logic queue_fast [$];
  string queue_label [$];
  integer queue_due [$];
  real queue_temp [$];

  // words seen
  integer words = 0;
  integer last_valid = -1;
  integer dropped = 0;
  integer windows_started = 0;

  always @(negedge clk) begin
    fast_at_fall = fast;
    if (counted >= 0 && counted < span) bits = {bits, bs === 1'b1 ? "1" : bs === 1'b0 ? "0" : "x"};
  end

  task finish_window;
    begin
      if (bits.len() == span) begin
        queue_bits.push_back(bits);
        queue_fast.push_back(window_fast);
        queue_label.push_back(label);
        queue_due.push_back(last_clock + WORD_LATENCY);
        queue_temp.push_back(model.temp_c);
      end
    end
  endtask

  always @(posedge clk) begin
    clock = clock + 1;

    // close the window that this clock ends
    if (counted == span - 1) begin
      finish_window();
      if (reset_n === 1'b1 && dut.reading) fail($sformatf("no reset clock after a %0d-clock window", span));
    end

    if (!dut.reading) begin
      if (counted >= -1 && counted < span - 1) dropped = dropped + 1;
      counted = -2;
    end else if (reset_n === 1'b0) begin
      if (counted >= 0 && counted < span - 1) begin
        dropped = dropped + 1;
        if (dut.reading) fail($sformatf("window cut short after %0d counted clocks", counted + 1));
      end
      if (chop !== 1'b0) fail("chop high in the reset clock");
      counted = -1;
      window_fast = fast_at_fall;
      span = fast_at_fall ? 64 : 256;
      bits = "";
      windows_started = windows_started + 1;
    end else if (reset_n !== 1'b1) begin
      fail("reset_n unknown");
    end else if (counted >= -1 && counted < span) begin
      counted = counted + 1;
      if (counted < span) begin
        last_clock = clock;
        if (dut.reading && chop !== (counted >= span / 2))
          fail($sformatf("chop is %b in counted clock %0d of a %0d-clock window", chop, counted, span));
      end
    end

    // check the pins that the select gives
    if (dut.reading && trim !== fused) fail($sformatf("trim %h differs from the fused word %h while reading", trim, fused));
    if (dut.controller.busy && dut.reading) fail("the reader holds the pins during a trim");

    // drive the scripted decision of this clock 3 ns after the edge, as the macro does
    case (pattern)
      ONES: script_bs <= #3 counted >= 0;
      FIRST_HALF: script_bs <= #3 counted >= 0 && counted < span / 2;
      PEAK: script_bs <= #3 counted == span / 2 - 1;
      FIRST: script_bs <= #3 counted == 0;
      LAST_WEIGHTED: script_bs <= #3 counted == span - 2;
      LAST: script_bs <= #3 counted == span - 1;
      RESET_CLOCK: script_bs <= #3 counted == -1;
      default: script_bs <= #3 1'b0;
    endcase

    // print each word with the bits that made it
    if (valid === 1'b1) begin
      words = words + 1;
      if (queue_bits.size() == 0) begin
        fail("a word with no finished window");
      end else begin
        if (clock != queue_due[0]) fail($sformatf("word at clock %0d, due at %0d", clock, queue_due[0]));
        if (temp_fast !== queue_fast[0]) fail($sformatf("temp_fast %b for a %0s window", temp_fast, queue_fast[0] ? "fast" : "precise"));
        $display("word mode = %0s case = %0s clock = %0d count = %0d word = %0d hot = %0d threshold = %0d hysteresis = %0d temp_c = %0.4f bits = %0s",
                 queue_fast[0] ? "fast" : "precise", queue_label[0], clock,
                 dut.reader.negative ? dut.reader.TRIM_COUNT - dut.reader.magnitude : dut.reader.TRIM_COUNT + dut.reader.magnitude,
                 temp, hot, threshold, hysteresis, queue_temp[0], queue_bits[0]);
        void'(queue_bits.pop_front());
        void'(queue_fast.pop_front());
        void'(queue_label.pop_front());
        void'(queue_due.pop_front());
        void'(queue_temp.pop_front());
      end
      last_valid = clock;
    end else if (valid !== 1'b0) begin
      fail("valid unknown");
    end
    if ($isunknown(temp) || $isunknown(hot) || $isunknown(temp_fast)) fail("an output of the reader is unknown");
  end

  // a word that is due and never comes
  always @(posedge clk)
    if (queue_due.size() > 0 && clock > queue_due[0] + 1) begin
      fail($sformatf("no word for the window due at clock %0d", queue_due[0]));
      void'(queue_bits.pop_front());
      void'(queue_fast.pop_front());
      void'(queue_label.pop_front());
      void'(queue_due.pop_front());
      void'(queue_temp.pop_front());
    end

  // change inputs 100 ns after a rising edge, away from both edges
  task after_rise(input integer clocks);
    begin
      repeat (clocks) @(posedge clk);
      #100;
    end
  endtask

  // wait until a counted clock of the window in progress, -1 being its reset clock
  task reach(input integer index);
    begin
      while (counted != index) after_rise(1);
    end
  endtask

  // read whole windows at a fixed die temperature, from a reset clock
  task hold(input string name, input real die_c, input integer count);
    begin
      reach(-1);
      label = name;
      model.temp_c = die_c;
      repeat (count) begin
        reach(0);
        reach(-1);
      end
    end
  endtask

  // read while the die temperature moves in equal steps each clock
  task ramp(input string name, input real from_c, input real to_c, input integer clocks);
    integer k;
    begin
      reach(-1);
      label = name;
      for (k = 0; k <= clocks; k = k + 1) begin
        model.temp_c = from_c + (to_c - from_c) * k / clocks;
        after_rise(1);
      end
    end
  endtask

  // a die temperature that wanders about a centre, for the flag's chatter case
  task wander(input string name, input real centre_c, input real swing_c, input integer clocks);
    integer k;
    begin
      label = name;
      for (k = 0; k <= clocks; k = k + 1) begin
        model.temp_c = centre_c + swing_c * $sin(6.2831853 * k / 997.0);
        after_rise(1);
      end
    end
  endtask

  // read one scripted window, switched in at the last clock of the window before it
  task script(input string name, input integer kind);
    begin
      reach(0);
      reach(span - 1);
      source = SCRIPT;
      pattern = kind;
      reach(-1);
      label = name;
      reach(0);
      reach(-1);
      source = MODEL;
      pattern = ZEROS;
      label = "model";
    end
  endtask

  // a production trim through the shared pins
  task trim_at(input real die_c, input integer code);
    integer clocks;
    begin
      model.temp_c = die_c;
      target = code[13:0];
      start = 1'b1;
      after_rise(1);
      start = 1'b0;
      clocks = 0;
      while (!done && clocks < 8 * 8194 + 16) begin
        after_rise(1);
        clocks = clocks + 1;
      end
      if (!done) fail("the trim did not finish");
      if (error) fail("the trim was refused");
      $display("trim at %0.1f C toward %0d: fuse %h in %0d clocks", die_c, code, fuse, clocks);
    end
  endtask

  integer seen;
  integer trim_target;

  initial begin
    if (!$value$plusargs("trim_target=%d", trim_target)) $fatal(1, "give +trim_target, the count for 30 C");
    #10 rst_n = 1'b0;
    #(2.3 * PERIOD) rst_n = 1'b1;

    $display("trimming at 30 C with the controller on the pins");
    after_rise(4);
    trim_at(30.0, trim_target);
    fused = fuse;

    $display("precise readings at -40, 27 and 105 C");
    select = 1'b1;
    hold("precise -40", -40.0, 3);
    hold("precise 27", 27.0, 3);
    hold("precise 105", 105.0, 3);

    $display("fast readings at -40, 27 and 105 C");
    fast = 1'b1;
    hold("fast -40", -40.0, 4);
    hold("fast 27", 27.0, 4);
    hold("fast 105", 105.0, 4);

    $display("fast ramp up and down through the threshold");
    threshold = 16'sd1200;
    hysteresis = 8'd40;
    ramp("fast ramp up", -40.0, 105.0, 65 * 120);
    ramp("fast ramp down", 105.0, -40.0, 65 * 120);

    $display("fast ramp with a hysteresis below the minimum");
    hysteresis = 8'd0;
    ramp("fast ramp up, hysteresis 0", 60.0, 90.0, 65 * 60);
    ramp("fast ramp down, hysteresis 0", 90.0, 60.0, 65 * 60);

    $display("fast readings wandering about the threshold");
    wander("fast at threshold, hysteresis 0", 75.0, 0.2, 65 * 150);

    $display("fast ramp with a threshold below zero");
    threshold = -16'sd320;
    hysteresis = 8'd24;
    ramp("fast ramp up, threshold -20 C", -40.0, 0.0, 65 * 40);
    ramp("fast ramp down, threshold -20 C", 0.0, -40.0, 65 * 40);

    $display("fast readings with the threshold at the negative limit");
    threshold = -16'sd32768;
    hysteresis = 8'd255;
    hold("threshold at the negative limit", -40.0, 3);

    $display("precise ramp up and down through the threshold");
    fast = 1'b0;
    threshold = 16'sd1200;
    hysteresis = 8'd32;
    ramp("precise ramp up", -40.0, 105.0, 257 * 30);
    ramp("precise ramp down", 105.0, -40.0, 257 * 30);

    $display("changing the mode in the middle of a reading");
    label = "mode changes";
    reach(1);
    fast = 1'b1;
    reach(31);
    fast = 1'b0;
    reach(33);
    fast = 1'b1;
    reach(-1);
    reach(31);
    fast = 1'b0;
    reach(33);
    fast = 1'b1;
    reach(-1);
    reach(20);
    fast = 1'b0;
    reach(-1);
    reach(127);
    fast = 1'b1;
    reach(-1);
    reach(20);
    fast = 1'b0;
    reach(-1);
    reach(255);
    fast = 1'b1;
    hold("after the mode changes", 27.0, 3);

    $display("scripted bitstreams in both modes");
    fast = 1'b0;
    script("precise zeros", ZEROS);
    script("precise ones", ONES);
    script("precise first half", FIRST_HALF);
    script("precise peak", PEAK);
    script("precise first", FIRST);
    script("precise last weighted", LAST_WEIGHTED);
    script("precise last", LAST);
    script("precise reset clock", RESET_CLOCK);
    fast = 1'b1;
    script("fast zeros", ZEROS);
    script("fast ones", ONES);
    script("fast first half", FIRST_HALF);
    script("fast peak", PEAK);
    script("fast first", FIRST);
    script("fast last weighted", LAST_WEIGHTED);
    script("fast last", LAST);
    script("fast reset clock", RESET_CLOCK);

    $display("taking the pins back in the middle of a reading");
    fast = 1'b0;
    hold("before the hand-over", 27.0, 1);
    label = "hand-over";
    reach(100);
    seen = words;
    select = 1'b0;
    after_rise(400);
    if (words != seen) fail($sformatf("%0d words from a dropped reading", words - seen));
    if (chop !== 1'b0 || reset_n !== 1'b1) fail("the idle controller does not hold chop low and reset_n high");

    $display("asking for the pins during a trim");
    start = 1'b1;
    after_rise(1);
    start = 1'b0;
    after_rise(3000);
    select = 1'b1;
    seen = words;
    while (!done) after_rise(1);
    if (words != seen) fail("a word during the trim");
    fused = fuse;
    hold("after the trim", 30.0, 2);

    $display("starting a trim while the reader holds the pins");
    start = 1'b1;
    after_rise(1);
    start = 1'b0;
    after_rise(2);
    if (dut.controller.busy) fail("a trim started while the reader held the pins");
    hold("after the refused start", 30.0, 1);

    $display("resetting in the middle of a reading");
    reach(60);
    $display("reset clock = %0d", clock);
    rst_n = 1'b0;
    after_rise(3);
    if (temp !== 16'sd0 || valid !== 1'b0 || hot !== 1'b0) fail("the reset leaves a word, valid or hot");
    rst_n = 1'b1;
    hold("after the reset", 27.0, 2);

    after_rise(WORD_LATENCY + 4);
    if (queue_bits.size() != 0) fail($sformatf("%0d windows without a word", queue_bits.size()));
    $display("windows = %0d, words = %0d, dropped = %0d", windows_started, words, dropped);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
