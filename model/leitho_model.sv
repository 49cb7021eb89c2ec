// leitho real-number model

`timescale 1ns / 1ps

module leitho_model (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       chop,
    input  logic [7:0] trim,
    output logic       bs
);

  // block parameters of one corner and sample, written by leitho.model_params
  `include "model_params.svh"

  localparam real KELVIN = 273.15;
  localparam real REFERENCE = 27.0;
  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;

  // The phases are 500 ns less the 4 ns of non-overlap, and BS moves 3 ns after the clock rise.
  localparam real PHASE = 496e-9;
  localparam real DECISION_DELAY = 3.0;

  real temp_c = 27.0;

  // bias and core
  function automatic real thermal_voltage(input real t);
    return BOLTZMANN_OVER_Q * (t + KELVIN);
  endfunction

  function automatic real vbe_of(input real t);
    real ratio;
    ratio = (t + KELVIN) / (REFERENCE + KELVIN);
    return VBE_VG0 * (1.0 - ratio) + VBE_REF * ratio - VBE_ETA * thermal_voltage(t) * $ln(ratio);
  endfunction

  function automatic real dvbe_of(input real t);
    return DVBE_LN_RATIO * thermal_voltage(t) + DVBE_OFFSET + DVBE_CURVATURE * (t - REFERENCE) ** 2;
  endfunction

  function automatic real core_current_of(input real t);
    return CORE_CURRENT_REF * ((t + KELVIN) / (REFERENCE + KELVIN)) ** CORE_CURRENT_EXP;
  endfunction

  // trim ladder
  function automatic real quadratic(input real c0, input real c1, input real c2, input real t);
    return c0 + c1 * (t - REFERENCE) + c2 * (t - REFERENCE) ** 2;
  endfunction

  function automatic real cubic(input real c0, input real c1, input real c2, input real c3, input real t);
    return c0 + c1 * (t - REFERENCE) + c2 * (t - REFERENCE) ** 2 + c3 * (t - REFERENCE) ** 3;
  endfunction

  // V_CAL = I_CAL(T) * R_CAL(word, T), each segment's voltage a cubic in temperature
  function automatic real vcal_of(input logic [7:0] word, input real t);
    real top;
    top = cubic(LADDER_ZERO_C0, LADDER_ZERO_C1, LADDER_ZERO_C2, LADDER_ZERO_C3, t);
    if (word[0]) top += cubic(LADDER_BIT0_C0, LADDER_BIT0_C1, LADDER_BIT0_C2, LADDER_BIT0_C3, t);
    if (word[1]) top += cubic(LADDER_BIT1_C0, LADDER_BIT1_C1, LADDER_BIT1_C2, LADDER_BIT1_C3, t);
    if (word[2]) top += cubic(LADDER_BIT2_C0, LADDER_BIT2_C1, LADDER_BIT2_C2, LADDER_BIT2_C3, t);
    if (word[3]) top += cubic(LADDER_BIT3_C0, LADDER_BIT3_C1, LADDER_BIT3_C2, LADDER_BIT3_C3, t);
    if (word[4]) top += cubic(LADDER_BIT4_C0, LADDER_BIT4_C1, LADDER_BIT4_C2, LADDER_BIT4_C3, t);
    if (word[5]) top += cubic(LADDER_BIT5_C0, LADDER_BIT5_C1, LADDER_BIT5_C2, LADDER_BIT5_C3, t);
    if (word[6]) top += cubic(LADDER_BIT6_C0, LADDER_BIT6_C1, LADDER_BIT6_C2, LADDER_BIT6_C3, t);
    // the polarity switch exchanges cal_p and cal_n
    return word[7] ? -top : top;
  endfunction

  // integrator OTAs
  function automatic real gain_of(input real c0, input real c1, input real c2, input real t);
    return 10.0 ** (quadratic(c0, c1, c2, t) / 20.0);
  endfunction

  real gain1, gain2, offset1, offset2;

  // output about vcm for a voltage x across the integrating capacitor
  function automatic real ota_output(input real x, input real gain, input real offset);
    return gain / (gain + 1.0) * (x + offset);
  endfunction

  // one phi2: the virtual ground sits at offset - output/gain while the input capacitors
  // (input_ratio of the integrating capacitor) take their charge
  function automatic real integrate(input real x, input real charge, input real input_ratio,
                                    input real gain, input real offset);
    return (x + charge + input_ratio * gain / (gain + 1.0) * offset) / (1.0 + input_ratio / (gain + 1.0));
  endfunction

  // core nodes under the sampling capacitors
  // Each phase starts with the charge shared between the node and the plates that join it, and
  // the node then settles toward its DC value with the emitter's conductance.
  real ve1, ve8, plate_ptat, plate_vbe;

  function automatic real share(input real node, input real node_cap, input real plate, input real plate_cap);
    return (node * node_cap + plate * plate_cap) / (node_cap + plate_cap);
  endfunction

  function automatic real settle(input real start, input real target, input real cap, input real conductance);
    return target + (start - target) * $exp(-PHASE * conductance / cap);
  endfunction

  real conductance1, conductance8;

  task automatic phase_nodes(input logic ptat_on1, input logic ptat_on8, input logic vbe_on1);
    real dc1, dc8, load1, load8, start1, start8;
    dc1 = vbe_of(temp_c);
    dc8 = dc1 - dvbe_of(temp_c);
    start1 = ve1;
    load1 = NODE1_CAPACITANCE;
    start8 = ve8;
    load8 = NODE8_CAPACITANCE;
    if (ptat_on1) begin
      start1 = share(start1, load1, plate_ptat, CAP_PTAT);
      load1 += CAP_PTAT;
    end
    if (vbe_on1) begin
      start1 = share(start1, load1, plate_vbe, CAP_VBE);
      load1 += CAP_VBE;
    end
    if (ptat_on8) begin
      start8 = share(start8, load8, plate_ptat, CAP_PTAT);
      load8 += CAP_PTAT;
    end
    ve1 = settle(start1, dc1, load1, conductance1);
    ve8 = settle(start8, dc8, load8, conductance8);
    plate_ptat = ptat_on1 ? ve1 : ve8;
    plate_vbe = vbe_on1 ? ve1 : 0.0;
  endtask

  // registers of the phase generator
  logic chop_r = 1'b0;
  logic rst = 1'b1;
  logic swap = 1'b0;
  logic held = 1'b0;

  // integrator states and the charge sampled onto C2s
  real x1 = 0.0;
  real x2 = 0.0;
  real sample2 = 0.0;

  real input_ratio1, c2, sum_ratio;
  initial begin
    input_ratio1 = (CAP_PTAT + CAP_VBE + CAP_CAL) / CAP_INT1;
    c2 = CAP_SMP2 / CAP_INT2;
    sum_ratio = CAP_SUM1 / CAP_SUM2;
    ve1 = vbe_of(temp_c);
    ve8 = ve1 - dvbe_of(temp_c);
    plate_ptat = ve8;
    plate_vbe = ve1;
    bs = 1'b0;
  end

  function automatic real ciff_sum(input real a, input real b);
    return (sum_ratio * ota_output(a, gain1, offset1) + ota_output(b, gain2, offset2)) / (sum_ratio + 1.0);
  endfunction

  // end of phi2 and start of phi1
  always @(posedge clk) begin : rise
    real total;
    logic decision;

    gain1 = gain_of(OTA1_GAIN_DB_C0, OTA1_GAIN_DB_C1, OTA1_GAIN_DB_C2, temp_c);
    gain2 = gain_of(OTA2_GAIN_DB_C0, OTA2_GAIN_DB_C1, OTA2_GAIN_DB_C2, temp_c);
    offset1 = quadratic(OTA1_OFFSET_C0, OTA1_OFFSET_C1, OTA1_OFFSET_C2, temp_c);
    offset2 = quadratic(OTA2_OFFSET_C0, OTA2_OFFSET_C1, OTA2_OFFSET_C2, temp_c);
    conductance1 = NODE1_CONDUCTANCE * core_current_of(temp_c) / core_current_of(CORNER_TEMP)
                   * (CORNER_TEMP + KELVIN) / (temp_c + KELVIN);
    conductance8 = NODE8_CONDUCTANCE * core_current_of(temp_c) / core_current_of(CORNER_TEMP)
                   * (CORNER_TEMP + KELVIN) / (temp_c + KELVIN);

    // fire the comparator on the sum, its inputs exchanged while swap is set
    total = ciff_sum(x1, x2);
    decision = swap ? (-total > COMPARATOR_OFFSET) : (total > COMPARATOR_OFFSET);
    held = decision;
    bs <= #(DECISION_DELAY) decision;

    // register CHOP and RESET_N; the swap register takes chop_r as it was
    swap = chop_r;
    if (chop !== chop_r) begin
      x1 = -x1;
      x2 = -x2;
    end
    chop_r = chop;
    rst = !reset_n;

    // sample OTA1 onto C2s, and every input capacitor onto its first node
    sample2 = ota_output(x1, gain1, offset1);
    phase_nodes(chop_r, !chop_r, !chop_r);
  end

  // phi2: the selected branch moves to its second node
  // Every top plate joins the virtual ground, so each capacitor gives the change of its bottom
  // plate, and cal_p is taken as vcal above cal_n.
  always @(negedge clk) begin : fall
    real charge, vcal, ptat_first, vbe_first, cal_first, cal_second;
    logic ptat_selected;

    ptat_selected = !held;
    vcal = vcal_of(trim, temp_c);
    ptat_first = plate_ptat;
    vbe_first = plate_vbe;
    cal_first = chop_r ? 0.0 : vcal;
    cal_second = ptat_selected ? cal_first : (chop_r ? vcal : 0.0);
    if (chop_r) phase_nodes(!ptat_selected, ptat_selected, !ptat_selected);
    else phase_nodes(ptat_selected, !ptat_selected, ptat_selected);

    if (rst) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      charge = CAP_PTAT * (plate_ptat - ptat_first) + CAP_VBE * (plate_vbe - vbe_first)
               + CAP_CAL * (cal_second - cal_first);
      x1 = integrate(x1, charge / CAP_INT1, input_ratio1, gain1, offset1);
      x2 = integrate(x2, c2 * sample2, c2, gain2, offset2);
    end
  end

endmodule
