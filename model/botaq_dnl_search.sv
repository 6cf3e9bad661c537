`timescale 1ns/1ps
// Mid-scale DNL by transition search

module botaq_dnl_search #(
  parameter int BISECTIONS = 22,
  parameter int WIDENINGS = 16
) (
  output real        vdiff,
  input  logic       smp,
  input  logic       done,
  input  logic [9:0] code
);

  localparam int MID = 512;

  initial vdiff = 0.0;

  // Convert one input in the next frame that samples it
  task automatic convert(input real level, output int result);
    vdiff = level;
    @(negedge smp);
    @(posedge done);
    #1;
    result = int'(code);
  endtask

  // Find the input at which the code first reaches target
  task automatic find_transition(input int target, input real guess, input real lsb,
                                 output real transition);
    real low;
    real high;
    real middle;
    real step;
    int  result;

    // Widen a bracket around the guess
    step = lsb;
    low = guess - step;
    high = guess + step;
    for (int widening = 0; ; widening++) begin
      convert(low, result);
      if (result < target)
        break;
      if (widening == WIDENINGS)
        $fatal(1, "botaq_dnl_search: no input below %0g V gives a code under %0d", low, target);
      step *= 2.0;
      low -= step;
    end
    step = lsb;
    for (int widening = 0; ; widening++) begin
      convert(high, result);
      if (result >= target)
        break;
      if (widening == WIDENINGS)
        $fatal(1, "botaq_dnl_search: no input up to %0g V reaches code %0d", high, target);
      step *= 2.0;
      high += step;
    end

    // Halve it
    for (int bisection = 0; bisection < BISECTIONS; bisection++) begin
      middle = (low + high) / 2.0;
      convert(middle, result);
      if (result >= target)
        high = middle;
      else
        low = middle;
    end
    transition = (low + high) / 2.0;
  endtask

  // DNL of codes 511 and 512 from the three transitions around mid-scale
  task automatic measure(input real center, input real lsb, output real dnl_below,
                         output real dnl_above);
    real below;
    real middle;
    real above;
    find_transition(MID, center, lsb, middle);
    find_transition(MID - 1, middle - lsb, lsb, below);
    find_transition(MID + 1, middle + lsb, lsb, above);
    dnl_below = (middle - below) / lsb - 1.0;
    dnl_above = (above - middle) / lsb - 1.0;
  endtask

endmodule
