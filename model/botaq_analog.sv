`timescale 1ns/1ps
// BOTAQ analog side

module botaq_analog
  import botaq_plates_pkg::*;
(
  input  logic        clk,
  input  logic        smp,
  input  logic        en,
  input  logic [42:0] sel_p,
  input  logic [42:0] sel_n,
  input  real         vinp,
  input  real         vinn,
  output logic        cmp
);

  localparam int P = 0;
  localparam int N = 1;

  // Droop is given over the ten comparison cycles of 3.125 us
  localparam real CONVERSION_NS = 31250.0;

  // Offset the noise stream so that it never shares states with the mismatch draws
  localparam longint unsigned NOISE_STREAM = 64'hD1B54A32D192ED03;

  // Parameters from the file
  string           params_path;
  real             vref;
  real             capacitance [2][GROUPS];
  real             measured [2][GROUPS];
  real             parasitic [2];
  real             comp_offset_v;
  real             comp_noise_v;
  real             sampler_a [4];
  real             droop_d0_v;
  real             droop_d1;
  real             settle_residual;
  real             unit_sigma;
  longint unsigned seed;
  bit              ready = 1'b0;

  // Held sample
  real     held;
  real     charge [2];
  real     previous_settled;
  realtime hold_start;
  bit      tracking = 1'b0;
  bit      holding = 1'b0;
  logic    cmp_state = 1'b0;

  botaq_params params ();
  botaq_random mismatch_source ();
  botaq_random noise_source ();

  assign cmp = cmp_state;

  function automatic string side_name(input int side);
    return side == P ? "p" : "n";
  endfunction

  function automatic logic [42:0] side_selects(input int side);
    return side == P ? sel_p : sel_n;
  endfunction

  // Read the parameter file named by +params
  task automatic load_parameters();
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "botaq_analog: no parameter file given (+params=FILE)");
    params.load(params_path);
    vref = params.take("vref");
    for (int side = 0; side < 2; side++) begin
      for (int group = 0; group < GROUPS; group++)
        measured[side][group] = params.take($sformatf("cap_%s_%s", side_name(side),
                                                      group_name(group)));
      parasitic[side] = params.take($sformatf("cpar_%s", side_name(side)));
    end
    comp_offset_v = params.take("comp_offset_v");
    comp_noise_v = params.take("comp_noise_v");
    for (int order = 0; order < 4; order++)
      sampler_a[order] = params.take($sformatf("sampler_a%0d", order));
    droop_d0_v = params.take("droop_d0_v");
    droop_d1 = params.take("droop_d1");
    settle_residual = params.take("settle_residual");
    unit_sigma = params.take("unit_sigma");
    seed = params.take_whole("seed");
    params.finish();
    if (vref <= 0.0)
      $fatal(1, "%s: vref must be positive", params_path);
    if (unit_sigma < 0.0 || comp_noise_v < 0.0)
      $fatal(1, "%s: unit_sigma and comp_noise_v must not be negative", params_path);
  endtask

  // Draw every unit of both arrays and scale each group to its measured weight
  function void draw_mismatch();
    for (int side = 0; side < 2; side++)
      for (int group = 0; group < GROUPS; group++)
        capacitance[side][group] = measured[side][group] / real'(group_units(group))
                                   * mismatch_source.unit_sum(group_units(group), unit_sigma);
  endfunction

  // Clear the comparator and hold errors for a static DAC measurement
  function void remove_dynamic_errors();
    comp_offset_v = 0.0;
    comp_noise_v = 0.0;
    droop_d0_v = 0.0;
    droop_d1 = 0.0;
    settle_residual = 0.0;
  endfunction

  function automatic real total_capacitance(input int side);
    real sum;
    sum = parasitic[side];
    for (int group = 0; group < GROUPS; group++)
      sum += capacitance[side][group];
    return sum;
  endfunction

  // Return the array's gain, the mean of both sides' top-plate ratios
  function automatic real array_gain();
    real gain;
    gain = 0.0;
    for (int side = 0; side < 2; side++)
      gain += (total_capacitance(side) - parasitic[side]) / total_capacitance(side) / 2.0;
    return gain;
  endfunction

  function automatic real sampler(input real vdiff);
    return sampler_a[0] + vdiff * (sampler_a[1] + vdiff * (sampler_a[2] + vdiff * sampler_a[3]));
  endfunction

  // Sum C_i V_bottom_i over a side
  function automatic real plate_charge(input int side);
    logic [3:0] level;
    real sum;
    sum = 0.0;
    for (int group = 0; group < GROUPS; group++) begin
      level = group_select(side_selects(side), group);
      if (!is_one_hot(level))
        $fatal(1, "botaq_analog: %s side group %s select %b is not one-hot at %0.1f ns",
               side == P ? "P" : "N", group_name(group), level, $realtime);
      sum += capacitance[side][group] * level_voltage(level, vref);
    end
    return sum;
  endfunction

  // Settled top plate by charge conservation
  function automatic real top_voltage(input int side);
    if (smp)
      return vref / 2.0 + (side == P ? 0.5 : -0.5) * sampler(vinp - vinn);
    return (charge[side] + plate_charge(side)) / total_capacitance(side);
  endfunction

  function automatic real settled_differential();
    return top_voltage(P) - top_voltage(N);
  endfunction

  function automatic real droop(input realtime now);
    return (droop_d0_v + droop_d1 * held) * (now - hold_start) / CONVERSION_NS;
  endfunction

  initial begin
    load_parameters();
    noise_source.seed(seed ^ NOISE_STREAM);
    mismatch_source.seed(seed);
    draw_mismatch();
    ready = 1'b1;
  end

  // Track while SMP is high, freeze the charge when it falls
  // Only a fall from a known high counts, because SMP leaves X at reset.
  always @(smp)
    if (smp === 1'b1) begin
      tracking = 1'b1;
      holding = 1'b0;
    end else if (smp === 1'b0 && tracking && ready) begin
      held = sampler(vinp - vinn);
      hold_start = $realtime;
      for (int side = 0; side < 2; side++)
        charge[side] = total_capacitance(side) * (vref / 2.0 + (side == P ? 0.5 : -0.5) * held)
                       - plate_charge(side);
      previous_settled = settled_differential();
      tracking = 1'b0;
      holding = 1'b1;
    end

  // Compare on the rising edge and hold the decision
  always @(posedge clk)
    if (ready && en === 1'b1) begin
      real settled;
      real seen;
      if (!holding)
        $fatal(1, "botaq_analog: EN high without a held sample at %0.1f ns", $realtime);
      settled = settled_differential();
      seen = settled - settle_residual * (settled - previous_settled) + droop($realtime);
      previous_settled = settled;
      cmp_state <= seen + comp_noise_v * noise_source.normal() > comp_offset_v;
    end

endmodule
