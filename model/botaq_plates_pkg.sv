`timescale 1ns/1ps
// BOTAQ plate groups

package botaq_plates_pkg;

  // Groups of a side from the MSB: M6..M0, then L6..L0
  localparam int GROUPS = 14;
  localparam int M0 = 6;
  localparam int L0 = 13;

  // One-hot plate levels, ref cm aq gnd
  localparam logic [3:0] LEVEL_REF = 4'b1000;
  localparam logic [3:0] LEVEL_CM  = 4'b0100;
  localparam logic [3:0] LEVEL_AQ  = 4'b0010;
  localparam logic [3:0] LEVEL_GND = 4'b0001;

  // Unpack one group's selects from a side's 43-bit select word
  // Groups send ref cm gnd, the M0 dummy ref cm aq gnd and the L0 dummy ref cm
  // aq, because L0 never returns to ground.
  function automatic logic [3:0] group_select(input logic [42:0] selects, input int group);
    int offset;
    offset = group <= M0 ? 3 * group : 22 + 3 * (group - M0 - 1);
    if (group == M0)
      return selects[42 - offset -: 4];
    if (group == L0)
      return {selects[42 - offset -: 3], 1'b0};
    return {selects[42 - offset], selects[41 - offset], 1'b0, selects[40 - offset]};
  endfunction

  // Nominal units of a group: 32 16 8 4 2 1 and the dummy 1
  function automatic int group_units(input int group);
    int bit_index;
    bit_index = group <= M0 ? M0 - group : L0 - group;
    return bit_index == 0 ? 1 : 1 << (bit_index - 1);
  endfunction

  // Name a group as the parameter file does (m6 ... l0)
  function automatic string group_name(input int group);
    string name;
    if (group <= M0)
      name = $sformatf("m%0d", M0 - group);
    else
      name = $sformatf("l%0d", L0 - group);
    return name;
  endfunction

  function automatic bit is_one_hot(input logic [3:0] level);
    return level == LEVEL_REF || level == LEVEL_CM || level == LEVEL_AQ || level == LEVEL_GND;
  endfunction

  // Bottom-plate voltage of a one-hot level
  function automatic real level_voltage(input logic [3:0] level, input real vref);
    case (level)
      LEVEL_REF: return vref;
      LEVEL_CM:  return vref / 2.0;
      LEVEL_AQ:  return vref / 4.0;
      default:   return 0.0;
    endcase
  endfunction

endpackage
