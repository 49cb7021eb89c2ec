// Sinc2 mean of the bitstream

`timescale 1ns / 1ps

// Two LENGTH/2 boxcars convolved weigh bits 0 to LENGTH-2, peaking on bit LENGTH/2-1, the
// last clock before the chop; the last bit carries no weight.
module sinc2_mean #(
    parameter int LENGTH = 256
) (
    input  logic clk,
    input  logic clear,
    input  logic bs,
    output real  mean,
    output logic full
);

  localparam int HALF = LENGTH / 2;

  function automatic int weight(input int n);
    return (n + 1 < LENGTH - 1 - n) ? n + 1 : LENGTH - 1 - n;
  endfunction

  int n = 0;
  int sum = 0;

  // take BS in the middle of each clock, where it is stable
  always @(negedge clk) begin
    if (clear) begin
      n = 0;
      sum = 0;
    end else if (n < LENGTH) begin
      sum += bs ? weight(n) : 0;
      n += 1;
    end
    mean = real'(sum) / real'(HALF * HALF);
    full = (n == LENGTH);
  end

endmodule
