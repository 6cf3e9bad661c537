`timescale 1ns/1ps
// Single-ended binary SAR for the DNL test

module reference_sar #(
  parameter real VREF = 1.0
) (
  input  real        vin,
  output logic       smp,
  output logic       done,
  output logic [9:0] code
);

  localparam int BITS = 10;

  real capacitance [BITS + 1];
  real total;

  botaq_random mismatch_source ();

  initial begin
    smp = 1'b0;
    done = 1'b0;
    code = '0;
  end

  // Draw every unit, bit b holding 2^b units and index BITS the dummy
  function void draw(input real sigma);
    total = 0.0;
    for (int bit_index = 0; bit_index <= BITS; bit_index++) begin
      capacitance[bit_index] = mismatch_source.unit_sum(bit_index == BITS ? 1 : 1 << bit_index,
                                                        sigma);
      total += capacitance[bit_index];
    end
  endfunction

  // Try each bit from the MSB and keep it while the input stays above the DAC
  function automatic logic [9:0] search(input real level);
    logic [9:0] trial;
    real dac;
    trial = '0;
    for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
      trial[bit_index] = 1'b1;
      dac = 0.0;
      for (int other = 0; other < BITS; other++)
        if (trial[other])
          dac += capacitance[other] * VREF / total;
      if (!(level > dac))
        trial[bit_index] = 1'b0;
    end
    return trial;
  endfunction

  always begin
    real level;
    #10 smp = 1'b1;
    #10 smp = 1'b0;
    level = vin;
    code = search(level);
    #10 done = 1'b1;
    #10 done = 1'b0;
  end

endmodule
