`timescale 1ns/1ps
// Model routine tests

module botaq_model_test;

  localparam int    CODES = 1024;
  localparam int    BITS = 10;
  localparam real   VREF = 1.0;
  localparam real   CONVENTIONAL_CVREF2 = 1363.3;
  localparam real   ENERGY_TOLERANCE = 0.01;
  localparam real   DNL_SIGMA = 0.01;
  localparam real   DNL_EXPECTED_LSB = 0.320;
  localparam real   DNL_TOLERANCE = 0.10;
  localparam int    DEFAULT_DRAWS = 1000;

  int failures = 0;

  // Check one figure against its expected value and relative tolerance
  task automatic check(input string name, input real value, input real expected,
                       input real tolerance);
    real error;
    error = (value - expected) / expected;
    $display("%s = %0.4f", name, value);
    if (error > tolerance || error < -tolerance) begin
      failures++;
      $display("botaq_model_test: FAIL %s is %0.4f, expected %0.4f within %0.1f %%", name, value,
               expected, 100.0 * tolerance);
    end else begin
      $display("botaq_model_test: pass %s within %0.2f %% of %0.4f", name, 100.0 * error,
               expected);
    end
  endtask

  // Conventional switching energy
  // The reference is conventional switching on a differential array of 1024 C
  // a side (512 C to 1 C and a dummy). After sampling every P plate is at
  // ground and every N plate at VREF. Each cycle moves the next bit's P plate to
  // VREF and its N plate to ground, and a bit decided 0 returns in that same
  // event. No plate moves after the last decision. Each side then averages
  // sum over i = 1..10 of 2^(10 - 2i) (2^i - 1) = 681.67 C VREF^2 over the
  // 1024 codes, which gives the 1363.3 C VREF^2 of the conventional scheme in
  // "A 10-bit 50-MS/s SAR ADC With a Monotonic Capacitor Switching Procedure".
  botaq_energy #(.PLATES(BITS + 1), .STATES(BITS + 1)) conventional_p ();
  botaq_energy #(.PLATES(BITS + 1), .STATES(BITS + 1)) conventional_n ();

  function automatic real conventional_energy(input int code);
    conventional_p.clear(BITS + 1, 0.0);
    conventional_n.clear(BITS + 1, 0.0);
    for (int plate = 0; plate <= BITS; plate++) begin
      conventional_p.set_capacitance(plate, plate == BITS ? 1.0 : real'(1 << (BITS - 1 - plate)));
      conventional_n.set_capacitance(plate, plate == BITS ? 1.0 : real'(1 << (BITS - 1 - plate)));
    end

    // Hold every plate at its starting level
    conventional_p.add_state();
    conventional_n.add_state();
    for (int plate = 0; plate <= BITS; plate++)
      conventional_n.set_level(plate, VREF);

    // Try plate k, the MSB first, and return plate k - 1 if its bit was 0
    for (int plate = 0; plate < BITS; plate++) begin
      conventional_p.add_state();
      conventional_n.add_state();
      conventional_p.set_level(plate, VREF);
      conventional_n.set_level(plate, 0.0);
      if (plate > 0 && !code[BITS - plate]) begin
        conventional_p.set_level(plate - 1, 0.0);
        conventional_n.set_level(plate - 1, VREF);
      end
    end
    return conventional_p.sequence_energy(0, BITS) + conventional_n.sequence_energy(0, BITS);
  endfunction

  task automatic test_energy();
    real sum;
    $display("botaq_model_test: conventional switching energy over %0d codes", CODES);
    sum = 0.0;
    for (int code = 0; code < CODES; code++)
      sum += conventional_energy(code);
    check("conventional_energy_cvref2", sum / CODES, CONVENTIONAL_CVREF2, ENERGY_TOLERANCE);
  endtask

  // Mid-scale DNL of a single-ended 1024-unit array
  real        sar_input;
  logic       sar_smp;
  logic       sar_done;
  logic [9:0] sar_code;

  reference_sar #(.VREF(VREF)) reference (
    .vin  (sar_input),
    .smp  (sar_smp),
    .done (sar_done),
    .code (sar_code)
  );

  botaq_dnl_search search (
    .vdiff (sar_input),
    .smp   (sar_smp),
    .done  (sar_done),
    .code  (sar_code)
  );

  task automatic test_dnl();
    int  draws;
    int  seed;
    real dnl_below;
    real dnl_above;
    real square;
    if (!$value$plusargs("draws=%d", draws))
      draws = DEFAULT_DRAWS;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    $display("botaq_model_test: mid-scale DNL of a 1024-unit array, %0d draws at %0.1f %%, seed %0d",
             draws, 100.0 * DNL_SIGMA, seed);
    reference.mismatch_source.seed(64'(seed));
    square = 0.0;
    for (int draw = 0; draw < draws; draw++) begin
      reference.draw(DNL_SIGMA);
      search.measure(VREF / 2.0, VREF / CODES, dnl_below, dnl_above);
      square += dnl_below * dnl_below;
      if (draw % 500 == 499)
        $display("botaq_model_test: %0d draws, RMS DNL of code 511 so far %0.4f LSB", draw + 1,
                 $sqrt(square / (draw + 1)));
    end
    check("reference_dnl_mid_rms_lsb", $sqrt(square / draws), DNL_EXPECTED_LSB, DNL_TOLERANCE);
  endtask

  initial begin
    test_energy();
    test_dnl();
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "botaq_model_test: %0d checks failed", failures);
    $display("botaq_model_test: pass");
    $finish;
  end

endmodule
