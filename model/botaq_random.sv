`timescale 1ns/1ps
// Seeded Gaussian source

// SplitMix64 with Box-Muller, so that Verilator and Icarus draw the same
// numbers from the same seed ($dist_normal is missing in Verilator).
module botaq_random;

  localparam longint unsigned GOLDEN_GAMMA = 64'h9E3779B97F4A7C15;
  localparam real TWO_PI = 6.283185307179586;

  longint unsigned state = 64'd0;

  function void seed(input longint unsigned value);
    state = value;
  endfunction

  // Return the next 64-bit word
  function longint unsigned next_word();
    longint unsigned mixed;
    state += GOLDEN_GAMMA;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    return mixed ^ (mixed >> 31);
  endfunction

  // Return a uniform draw in (0, 1), never 0
  function real uniform();
    return (real'(next_word() >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(TWO_PI * uniform());
  endfunction

  // Sum the capacitance of a group of units, each 1 + sigma N(0, 1)
  function real unit_sum(input int units, input real sigma);
    real sum;
    sum = 0.0;
    for (int unit_index = 0; unit_index < units; unit_index++)
      sum += 1.0 + sigma * normal();
    return sum;
  endfunction

endmodule
