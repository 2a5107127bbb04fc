`timescale 1ps/1fs

// Measuring top of the LNA model at one trim code.
module lna_measure;

  localparam real PI = 3.14159265358979;
  localparam real F1_HZ = 4.0e9;
  localparam integer POINTS = 40;                  // samples per period of f1
  localparam real STEP_PS = 1.0e12 / (F1_HZ * POINTS);
  localparam real LOAD_OHM = 50.0;
  localparam real SMALL_DBM = -50.0;

  real        rf_in = 0.0;
  real        vdd = 0.0;
  logic       en = 1'b0;
  logic [3:0] trim = 4'd8;
  logic       atest_en = 1'b0;
  real        rf_out, low_out, high_out;

  // The test pin is connected and never read here.
  // verilator lint_off UNUSEDSIGNAL
  real        atest, low_atest, high_atest;
  // verilator lint_on UNUSEDSIGNAL

  lna dut (
    .rf_in(rf_in), .rf_out(rf_out), .vdd(vdd), .en(en), .trim(trim),
    .atest_en(atest_en), .atest(atest)
  );

  // Same pins with the gain read at the band edges
  lna #(.F_CARRIER_HZ(3.1e9)) low_edge (
    .rf_in(rf_in), .rf_out(low_out), .vdd(vdd), .en(en), .trim(trim),
    .atest_en(atest_en), .atest(low_atest)
  );

  lna #(.F_CARRIER_HZ(4.8e9)) high_edge (
    .rf_in(rf_in), .rf_out(high_out), .vdd(vdd), .en(en), .trim(trim),
    .atest_en(atest_en), .atest(high_atest)
  );

  // POWER AND AMPLITUDE
  function automatic real amplitude_of(input real dbm);
    return $sqrt(2.0 * LOAD_OHM * $pow(10.0, (dbm - 30.0) / 10.0));   // P = A^2 / (2 * 50)
  endfunction

  function automatic real dbm_of(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * LOAD_OHM)) + 30.0;
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Tone amplitude from the sums of rf_out against sin and cos
  function automatic real amplitude_from(input real with_sin, input real with_cos, input integer points);
    return 2.0 / points * $sqrt(with_sin * with_sin + with_cos * with_cos);
  endfunction

  // ONE TONE
  // The gains at 4.0, 3.1 and 4.8 GHz come from the same samples.
  real tone_db[0:2];

  task automatic tone(input real amplitude, input integer cycles);
    real phase, output_v;
    real with_sin[0:2], with_cos[0:2];
    for (int k = 0; k < 3; k++) begin
      with_sin[k] = 0.0;
      with_cos[k] = 0.0;
    end
    for (int n = 0; n < cycles * POINTS; n++) begin
      phase = 2.0 * PI * n / POINTS;
      rf_in = amplitude * $sin(phase);
      #(STEP_PS);
      for (int k = 0; k < 3; k++) begin
        output_v = (k == 0) ? rf_out : (k == 1) ? low_out : high_out;
        with_sin[k] += output_v * $sin(phase);
        with_cos[k] += output_v * $cos(phase);
      end
    end
    rf_in = 0.0;
    for (int k = 0; k < 3; k++)
      tone_db[k] = 20.0 * $log10(amplitude_from(with_sin[k], with_cos[k], cycles * POINTS) / amplitude);
  endtask

  task automatic tone_gain(input real amplitude, input integer cycles, output real gain_db);
    tone(amplitude, cycles);
    gain_db = tone_db[0];
  endtask

  // TWO TONES
  // Every frequency is a whole multiple of the spacing, so the window of f1 / spacing cycles of
  // f1 holds whole cycles of both tones and both third-order products.
  real tone_out[0:3];   // f1, f2, 2 f1 - f2, 2 f2 - f1

  task automatic two_tone(input real amplitude, input integer cycles, input real spacing_hz);
    real ratio[0:3];
    real with_sin[0:3], with_cos[0:3];
    real phase;
    ratio[0] = 1.0;
    ratio[1] = 1.0 + spacing_hz / F1_HZ;
    ratio[2] = 1.0 - spacing_hz / F1_HZ;
    ratio[3] = 1.0 + 2.0 * spacing_hz / F1_HZ;
    for (int k = 0; k < 4; k++) begin
      with_sin[k] = 0.0;
      with_cos[k] = 0.0;
    end
    for (int n = 0; n < cycles * POINTS; n++) begin
      rf_in = amplitude * ($sin(2.0 * PI * ratio[0] * n / POINTS) + $sin(2.0 * PI * ratio[1] * n / POINTS));
      #(STEP_PS);
      for (int k = 0; k < 4; k++) begin
        phase = 2.0 * PI * ratio[k] * n / POINTS;
        with_sin[k] += rf_out * $sin(phase);
        with_cos[k] += rf_out * $cos(phase);
      end
    end
    rf_in = 0.0;
    for (int k = 0; k < 4; k++) tone_out[k] = amplitude_from(with_sin[k], with_cos[k], cycles * POINTS);
  endtask

  // SETTINGS
  integer code, csv, window_cycles;
  string  csv_path;
  real    power_from_dbm, power_to_dbm, power_step_db, spacing_hz, twotone_dbm;

  initial begin
    if (!$value$plusargs("code=%d", code)) $fatal(1, "lna_measure: +code=N is needed");
    if (code < 0 || code > 15) $fatal(1, "lna_measure: code %0d is outside 0 to 15", code);
    if (!$value$plusargs("power_from_dbm=%f", power_from_dbm)) power_from_dbm = -40.0;
    if (!$value$plusargs("power_to_dbm=%f", power_to_dbm)) power_to_dbm = -5.0;
    if (!$value$plusargs("power_step_db=%f", power_step_db)) power_step_db = 1.0;
    if (!$value$plusargs("spacing_hz=%f", spacing_hz)) spacing_hz = 50e6;
    if (!$value$plusargs("twotone_dbm=%f", twotone_dbm)) twotone_dbm = -30.0;
    if (!$value$plusargs("power_csv=%s", csv_path)) csv_path = "";
    if (!(power_step_db > 0.0 && power_from_dbm <= power_to_dbm))
      $fatal(1, "lna_measure: the power sweep needs a positive step from a lower to a higher power");
    window_cycles = $rtoi(F1_HZ / spacing_hz + 0.5);
    if (!(spacing_hz > 0.0 && window_cycles >= 2 &&
          magnitude(window_cycles * spacing_hz - F1_HZ) <= 1.0e-9 * F1_HZ))
      $fatal(1, "lna_measure: spacing %g Hz must divide 4 GHz at most in half", spacing_hz);
  end

  // MEASUREMENTS
  real gain_db, code_gain_db, previous_db, max_step_db, power_dbm, sweep_db, previous_power_dbm;
  real p1db_dbm, fund_dbm, im3_dbm;
  bit  p1db_found, p1db_below;

  initial begin
    #1;
    vdd = dut.vdd_v;
    trim = 4'(code);
    en = 1'b1;
    #((dut.ton_delay_s + 40.0 * dut.ton_tau_s) * 1.0e12);

    // SMALL SIGNAL AT THE CODE
    tone_gain(amplitude_of(SMALL_DBM), 4, gain_db);
    $display("gain_db = %.4f", gain_db);
    $display("equation_db = %.4f", dut.s21_db);

    // EVERY CODE
    max_step_db = 0.0;
    for (int k = 0; k < 16; k++) begin
      trim = 4'(k);
      tone(amplitude_of(SMALL_DBM), 4);
      code_gain_db = tone_db[0];
      $display("gain_code_%0d_db = %.4f", k, code_gain_db);
      $display("gain_3g1_code_%0d_db = %.4f", k, tone_db[1]);
      $display("gain_4g8_code_%0d_db = %.4f", k, tone_db[2]);
      if (k > 0 && magnitude(code_gain_db - previous_db) > max_step_db)
        max_step_db = magnitude(code_gain_db - previous_db);
      previous_db = code_gain_db;
    end
    $display("max_step_db = %.4f", max_step_db);
    trim = 4'(code);

    // POWER SWEEP
    if (csv_path != "") begin
      csv = $fopen(csv_path, "w");
      if (csv == 0) $fatal(1, "lna_measure: cannot write %s", csv_path);
      $fdisplay(csv, "power_dbm,gain_db");
    end
    p1db_found = 1'b0;
    p1db_below = 1'b0;
    for (int step = 0; power_from_dbm + step * power_step_db <= power_to_dbm + 1.0e-9; step++) begin
      power_dbm = power_from_dbm + step * power_step_db;
      tone_gain(amplitude_of(power_dbm), 4, sweep_db);
      if (csv_path != "") $fdisplay(csv, "%.3f,%.4f", power_dbm, sweep_db);
      if (!p1db_found && !p1db_below && sweep_db <= gain_db - 1.0) begin
        if (step == 0) p1db_below = 1'b1;
        else begin
          p1db_found = 1'b1;
          p1db_dbm = previous_power_dbm + (power_dbm - previous_power_dbm) *
                     (previous_db - (gain_db - 1.0)) / (previous_db - sweep_db);
        end
      end
      previous_power_dbm = power_dbm;
      previous_db = sweep_db;
    end
    if (csv_path != "") $fclose(csv);
    if (p1db_found) $display("p1db_dbm = %.3f", p1db_dbm);
    else if (p1db_below) $display("p1db lies below the sweep, which starts at %.1f dBm", power_from_dbm);
    else $display("p1db lies above the sweep, which ends at %.1f dBm", power_to_dbm);

    // TWO TONES
    two_tone(amplitude_of(twotone_dbm), window_cycles, spacing_hz);
    fund_dbm = (dbm_of(tone_out[0]) + dbm_of(tone_out[1])) / 2.0;
    im3_dbm = (dbm_of(tone_out[2]) + dbm_of(tone_out[3])) / 2.0;
    $display("fund_dbm = %.3f", fund_dbm);
    $display("im3_dbm = %.3f", im3_dbm);
    $display("iip3_dbm = %.3f", twotone_dbm + (fund_dbm - im3_dbm) / 2.0);   // per tone
    $display("spacing_hz = %.6g", spacing_hz);
    $finish;
  end

endmodule
