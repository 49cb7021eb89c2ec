// Stand-in sensor model

`timescale 1ns/1ps

// This first-order loop stands in for the real-number model of the macro until that model lands,
// with its ports and its CHOP, RESET_N and BS timing. Its reading follows the reading line exactly
// at trim word zero, less the error that vbe_error_v gives.
module leitho_model (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       chop,
  input  logic [7:0] trim,
  output logic       bs
);

  real temp_c = 27.0;

  // reading line and branch voltages
  real reading_a = 687.23;
  real reading_b = -285.32;
  real vref_v = 1.25;
  real vcal_lsb_v = 0.4e-3;
  real vbe_error_v = 5.0e-3;

  // offset in bitstream units, whose sign the chop inverts
  real chop_offset = 0.002;

  real integrator;
  logic decision;

  initial bs = 1'b0;

  function real vcal_v(input logic [7:0] word);
    vcal_v = (word[7] ? -1.0 : 1.0) * word[6:0] * vcal_lsb_v;
  endfunction

  function real mu(input logic [7:0] word);
    real ptat_v;
    ptat_v = (temp_c - reading_b) / reading_a * vref_v;
    mu = ptat_v / (vref_v + vbe_error_v + vcal_v(word));
  endfunction

  // integrate and decide at the rising edge
  always @(posedge clk) begin
    if (!reset_n) begin
      integrator = 0.0;
      decision = 1'b0;
    end else begin
      integrator = integrator + mu(trim) + (chop ? -chop_offset : chop_offset) - (bs ? 1.0 : 0.0);
      decision = integrator > 0.0;
    end
    bs <= #3 decision;
  end

endmodule
