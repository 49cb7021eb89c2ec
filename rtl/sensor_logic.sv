// Sensor logic: trim controller and temperature reader on the macro's pins

module sensor_logic (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               select,
  input  logic        [7:0]  fused,

  // trim controller
  input  logic               start,
  input  logic        [13:0] target,
  output logic        [7:0]  fuse,
  output logic               done,
  output logic               error,

  // temperature reader
  input  logic               fast,
  input  logic signed [15:0] threshold,
  input  logic        [7:0]  hysteresis,
  output logic signed [15:0] temp,
  output logic               temp_fast,
  output logic               valid,
  output logic               hot,

  // macro
  input  logic               bs,
  output logic               chop,
  output logic               reset_n,
  output logic        [7:0]  trim
);

  logic [1:0] reset_sync;
  logic       rst_sync_n;
  logic [1:0] select_sync;
  logic       reading;

  logic       trim_chop, trim_reset_n, busy;
  logic [7:0] trial;
  logic       reader_chop, reader_reset_n;

  // assert the reset at once and release it on a falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_n = reset_sync[1];

  // hand the pins over only while no trim runs
  // A reading in progress is dropped when the reader loses the pins, and the next one starts with
  // its own reset clock.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      select_sync <= 2'b00;
      reading <= 1'b0;
    end else begin
      select_sync <= {select_sync[0], select};
      if (!busy) reading <= select_sync[1];
    end

  trim_controller controller (
    .clk, .rst_n(rst_sync_n), .start(start && !reading && !select_sync[1]), .target, .bs,
    .chop(trim_chop), .reset_n(trim_reset_n), .trim(trial), .fuse, .done, .error, .busy
  );

  temp_reader reader (
    .clk, .rst_n(rst_sync_n), .enable(reading), .fast, .bs, .threshold, .hysteresis,
    .chop(reader_chop), .reset_n(reader_reset_n), .temp, .temp_fast, .valid, .hot
  );

  // select the macro's pins
  // Every source is a falling-edge register, so the pins settle half a clock before the macro
  // registers them. TRIM carries the trial word only during a search and the fused word otherwise.
  assign chop = reading ? reader_chop : trim_chop;
  assign reset_n = reading ? reader_reset_n : trim_reset_n;
  assign trim = busy ? trial : fused;

endmodule
