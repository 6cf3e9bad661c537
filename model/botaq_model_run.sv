`timescale 1ns/1ps
// BOTAQ model runs

module botaq_model_run;

  import botaq_plates_pkg::*;
  import botaq_text_pkg::*;

  localparam real PERIOD = 3125.0;
  localparam int  CODES = 1024;
  localparam int  SNDR_POINTS = 4096;
  localparam int  SNDR_CYCLES = 2039;
  localparam real SNDR_LEVEL_DBFS = -0.5;
  localparam int  DEFAULT_DRAWS = 500;
  localparam real PI = 3.141592653589793;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       smp;
  logic       en;
  logic       done;
  logic [9:0] dout;
  real        stimulus = 0.0;
  real        search_input;
  real        vdiff;
  real        vinp;
  real        vinn;
  bit         searching = 1'b0;

  always #(PERIOD / 2.0) clk = ~clk;

  // Drive the input pair about VCM
  assign vdiff = searching ? search_input : stimulus;
  assign vinp = adc.analog.vref / 2.0 + vdiff / 2.0;
  assign vinn = adc.analog.vref / 2.0 - vdiff / 2.0;

  botaq_model adc (
    .clk   (clk),
    .rst_n (rst_n),
    .vinp  (vinp),
    .vinn  (vinn),
    .smp   (smp),
    .en    (en),
    .done  (done),
    .dout  (dout)
  );

  botaq_dnl_search search (
    .vdiff (search_input),
    .smp   (smp),
    .done  (done),
    .code  (dout)
  );

  // Sequencer of the energy run, driven with each code's decisions
  logic        energy_rst_n = 1'b0;
  logic        energy_cmp = 1'b0;
  logic        energy_smp;
  logic        energy_en;
  logic        energy_done;
  logic [9:0]  energy_dout;
  logic [42:0] energy_sel_p;
  logic [42:0] energy_sel_n;

  botaq_seq energy_sequencer (
    .clk   (clk),
    .rst_n (energy_rst_n),
    .cmp   (energy_cmp),
    .smp   (energy_smp),
    .en    (energy_en),
    .done  (energy_done),
    .dout  (energy_dout),
    .sel_p (energy_sel_p),
    .sel_n (energy_sel_n)
  );

  botaq_energy #(.PLATES(GROUPS), .STATES(12)) energy_p ();
  botaq_energy #(.PLATES(GROUPS), .STATES(12)) energy_n ();

  // Reset the model and release it away from a rising edge
  task automatic reset_adc();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Return the code of the next conversion to finish
  task automatic next_code(output int code);
    @(posedge done);
    #1;
    code = int'(dout);
  endtask

  // Convert each listed input twice after a reset and print the second code
  task automatic run_convert();
    string path;
    string line;
    string text;
    int    fd;
    int    line_number;
    int    first;
    int    second;
    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "botaq_model_run: convert needs +inputs=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot open the input list", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      line = strip_comment(line);
      if (field_count(line) > 0) begin
        text = field(line, 0);
        if (field_count(line) != 1 || !is_number(text))
          $fatal(1, "%s:%0d: expected one differential input in volts", path, line_number);
        stimulus = text.atoreal();
        reset_adc();
        next_code(first);
        next_code(second);
        $display("botaq_model: input %0g V gave codes %0d then %0d", stimulus, first, second);
        $display("code = %0d", second);
      end
    end
    $fclose(fd);
  endtask

  // Convert a coherent sine and write its codes
  task automatic run_sndr();
    string path;
    int    fd;
    int    code;
    real   amplitude;
    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "botaq_model_run: sndr needs +codes=FILE");
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "%s: cannot write the codes", path);
    amplitude = adc.analog.vref * $pow(10.0, SNDR_LEVEL_DBFS / 20.0);
    $display("botaq_model: %0d points, %0d cycles, amplitude %0g V", SNDR_POINTS, SNDR_CYCLES,
             amplitude);
    reset_adc();
    for (int sample = 0; sample < SNDR_POINTS; sample++) begin
      stimulus = amplitude * $sin(2.0 * PI * SNDR_CYCLES * sample / SNDR_POINTS);
      @(negedge smp);
      next_code(code);
      $fdisplay(fd, "%0d", code);
      if (sample % 1024 == 1023)
        $display("botaq_model: %0d codes written", sample + 1);
    end
    $fclose(fd);
    $display("samples = %0d", SNDR_POINTS);
  endtask

  // Mid-scale DNL over fixed-seed mismatch draws
  // The code width is judged against the LSB of the array's gain over the
  // sampler's linear gain, so that a gain error never reads as DNL.
  task automatic run_dnl();
    int  draws;
    real lsb;
    real dnl_below;
    real dnl_above;
    real sum_below;
    real square_below;
    real square_above;
    real worst;
    if (!$value$plusargs("draws=%d", draws))
      draws = DEFAULT_DRAWS;
    if (draws < 1)
      $fatal(1, "botaq_model_run: +draws=%0d, at least 1 is needed", draws);
    if (adc.analog.sampler_a[1] <= 0.0)
      $fatal(1, "botaq_model_run: dnl needs a positive sampler_a1");
    adc.analog.remove_dynamic_errors();
    sum_below = 0.0;
    square_below = 0.0;
    square_above = 0.0;
    worst = 0.0;
    searching = 1'b1;
    reset_adc();
    for (int draw = 0; draw < draws; draw++) begin
      if (draw > 0)
        adc.analog.draw_mismatch();
      lsb = 2.0 * adc.analog.vref / CODES * adc.analog.array_gain() / adc.analog.sampler_a[1];
      search.measure(0.0, lsb, dnl_below, dnl_above);
      sum_below += dnl_below;
      square_below += dnl_below * dnl_below;
      square_above += dnl_above * dnl_above;
      if (dnl_below > worst)
        worst = dnl_below;
      if (-dnl_below > worst)
        worst = -dnl_below;
      if (draw % 100 == 99 || draw == draws - 1)
        $display("botaq_model: %0d of %0d draws, RMS DNL of code 511 so far %0.4f LSB",
                 draw + 1, draws, $sqrt(square_below / (draw + 1)));
    end
    searching = 1'b0;
    $display("draws = %0d", draws);
    $display("dnl_mid_rms_lsb = %0.6f", $sqrt(square_below / draws));
    $display("dnl_mid_mean_lsb = %0.6f", sum_below / draws);
    $display("dnl_mid_max_lsb = %0.6f", worst);
    $display("dnl_512_rms_lsb = %0.6f", $sqrt(square_above / draws));
  endtask

  // Store both sides' plate levels as the next state, in units of VREF
  function void record_plates();
    logic [3:0] level;
    energy_p.add_state();
    energy_n.add_state();
    for (int group = 0; group < GROUPS; group++) begin
      level = group_select(energy_sel_p, group);
      if (!is_one_hot(level))
        $fatal(1, "botaq_model_run: P side group %s select %b is not one-hot",
               group_name(group), level);
      energy_p.set_level(group, level_voltage(level, 1.0));
      level = group_select(energy_sel_n, group);
      if (!is_one_hot(level))
        $fatal(1, "botaq_model_run: N side group %s select %b is not one-hot",
               group_name(group), level);
      energy_n.set_level(group, level_voltage(level, 1.0));
    end
  endfunction

  // Average switching energy over every code, with and without the plate reset
  task automatic run_energy();
    real without_reset;
    real with_reset;
    without_reset = 0.0;
    with_reset = 0.0;
    energy_rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    energy_rst_n = 1'b1;
    for (int code = 0; code < CODES; code++) begin
      energy_p.clear(GROUPS, adc.analog.parasitic[0]);
      energy_n.clear(GROUPS, adc.analog.parasitic[1]);
      for (int group = 0; group < GROUPS; group++) begin
        energy_p.set_capacitance(group, adc.analog.measured[0][group]);
        energy_n.set_capacitance(group, adc.analog.measured[1][group]);
      end

      // Record the hold state, then the state after each decision
      @(negedge energy_smp);
      record_plates();
      for (int decision = 9; decision >= 0; decision--) begin
        @(posedge clk);
        if (energy_en !== 1'b1)
          $fatal(1, "botaq_model_run: EN low at decision D%0d of code %0d", decision, code);
        energy_cmp = code[decision];
        @(negedge clk);
        #1;
        record_plates();
      end
      if (energy_dout !== 10'(code))
        $fatal(1, "botaq_model_run: energy run gave DOUT %0d for code %0d", energy_dout, code);

      // The state after D1 ends the conversion, and the D0 edge resets the plates
      without_reset += energy_p.sequence_energy(0, 9) + energy_n.sequence_energy(0, 9);
      with_reset += energy_p.sequence_energy(0, 10) + energy_n.sequence_energy(0, 10);
    end
    $display("botaq_model: %0d codes through the sequencer", CODES);
    $display("energy_cvref2 = %0.4f", without_reset / CODES);
    $display("energy_reset_cvref2 = %0.4f", with_reset / CODES);
  endtask

  initial begin
    string mode;
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "botaq_model_run: no mode given (+mode=convert, sndr, dnl or energy)");
    wait (adc.analog.ready);
    $display("botaq_model: mode %s, parameters %s", mode, adc.analog.params_path);

    // Select the mode with if, because Icarus mismatches a case on a string
    if (mode == "convert")
      run_convert();
    else if (mode == "sndr")
      run_sndr();
    else if (mode == "dnl")
      run_dnl();
    else if (mode == "energy")
      run_energy();
    else
      $fatal(1, "botaq_model_run: unknown mode %s", mode);
    $finish;
  end

endmodule
