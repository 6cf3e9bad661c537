`timescale 1ns/1ps
// Switching energy of one side's array

module botaq_energy #(
  parameter int PLATES = 16,
  parameter int STATES = 16
);

  real capacitance [PLATES];
  real parasitic;
  real level [STATES][PLATES];
  int  plates = 0;
  int  states = 0;

  // Start a sequence on an array of plate_count plates
  function void clear(input int plate_count, input real top_parasitic);
    if (plate_count < 1 || plate_count > PLATES)
      $fatal(1, "botaq_energy: %0d plates, at most %0d", plate_count, PLATES);
    plates = plate_count;
    parasitic = top_parasitic;
    states = 0;
  endfunction

  function void set_capacitance(input int plate, input real value);
    capacitance[plate] = value;
  endfunction

  // Open the next plate state, a copy of the last one
  function void add_state();
    if (states == STATES)
      $fatal(1, "botaq_energy: more than %0d plate states", STATES);
    for (int plate = 0; plate < plates; plate++)
      level[states][plate] = states == 0 ? 0.0 : level[states - 1][plate];
    states++;
  endfunction

  function void set_level(input int plate, input real voltage);
    level[states - 1][plate] = voltage;
  endfunction

  // Energy drawn from the references from state first to state last
  // Every event leaves the top plate floating, so its move is the charge-weighted
  // bottom-plate move. Each plate's reference delivers V_after C (dV_bottom - dV_top),
  // and energy returned to a reference counts negative.
  function automatic real sequence_energy(input int first, input int last);
    real energy;
    real total;
    real top_step;
    if (first < 0 || last >= states || first > last)
      $fatal(1, "botaq_energy: states %0d to %0d of %0d", first, last, states);
    total = parasitic;
    for (int plate = 0; plate < plates; plate++)
      total += capacitance[plate];
    energy = 0.0;
    for (int event_index = first; event_index < last; event_index++) begin
      top_step = 0.0;
      for (int plate = 0; plate < plates; plate++)
        top_step += capacitance[plate]
                    * (level[event_index + 1][plate] - level[event_index][plate]) / total;
      for (int plate = 0; plate < plates; plate++)
        energy += level[event_index + 1][plate] * capacitance[plate]
                  * (level[event_index + 1][plate] - level[event_index][plate] - top_step);
    end
    return energy;
  endfunction

endmodule
