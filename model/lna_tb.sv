`timescale 1ps/1fs

// Self-checking testbench of the LNA model.
module lna_tb;

  localparam real PI = 3.14159265358979;
  localparam real F_HZ = 4.0e9;
  localparam integer POINTS = 40;                  // samples per carrier period
  localparam real PERIOD_PS = 1.0e12 / F_HZ;
  localparam real STEP_PS = PERIOD_PS / POINTS;
  localparam real SMALL_V = 1.0e-3;                // -50 dBm available, A = sqrt(2 * 50 * P)
  localparam real GAIN_TOL_DB = 0.05;
  localparam real TURN_ON_DB = 0.2;

  real        rf_in = 0.0;
  real        vdd = 0.0;
  logic       en = 1'b0;
  logic [3:0] trim = 4'd8;
  logic       atest_en = 1'b0;
  real        rf_out, atest;
  real        noisy_out, noisy_atest;
  real        low_out, low_atest, high_out, high_atest;

  integer failures = 0;

  lna dut (
    .rf_in(rf_in), .rf_out(rf_out), .vdd(vdd), .en(en), .trim(trim),
    .atest_en(atest_en), .atest(atest)
  );

  // Same pins with the amplifier's own noise on, for the noise check
  lna #(.NOISE(1'b1)) noisy (
    .rf_in(rf_in), .rf_out(noisy_out), .vdd(vdd), .en(en), .trim(trim),
    .atest_en(atest_en), .atest(noisy_atest)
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

  // HELPERS
  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic bit finite(input real value);
    return value - value == 0.0;   // false for NaN and for inf
  endfunction

  function automatic bit bit_of(input integer code, input integer position);
    return 1'((code >> position) & 1);
  endfunction

  function automatic real vbn_of(input integer code);
    return dut.vbn0_v + dut.dvbn0_v * bit_of(code, 0) + dut.dvbn1_v * bit_of(code, 1) +
           dut.dvbn2_v * bit_of(code, 2) + dut.dvbn3_v * bit_of(code, 3);
  endfunction

  function automatic real stack_of(input integer code);
    real units;
    units = bit_of(code, 0) + dut.w1 * bit_of(code, 1) + dut.w2 * bit_of(code, 2) + dut.w3 * bit_of(code, 3);
    return dut.i0_a + dut.iu_a * units + dut.i2_a * units * units;
  endfunction

  function automatic real quadratic(input real x, input real x0, input real x1, input real x2,
                                    input real y0, input real y1, input real y2);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)) +
           y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2)) +
           y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // Gain equation worked out here from the model's parameters. The band shape is 0 dB at
  // 4.0 GHz by its definition, so it drops out at this carrier.
  function automatic real reference_db(input integer code);
    real current, product;
    current = stack_of(code);
    product = quadratic(current, dut.is_a[0], dut.is_a[1], dut.is_a[2],
                        dut.hin_k[0], dut.hin_k[1], dut.hin_k[2]);
    product *= quadratic(current, dut.is_a[0], dut.is_a[1], dut.is_a[2],
                         dut.gm1_k[0], dut.gm1_k[1], dut.gm1_k[2]);
    product *= quadratic(current, dut.is_a[0], dut.is_a[1], dut.is_a[2],
                         dut.zd1_k[0], dut.zd1_k[1], dut.zd1_k[2]);
    product *= quadratic(current, dut.is_a[0], dut.is_a[1], dut.is_a[2],
                         dut.tc_k[0], dut.tc_k[1], dut.tc_k[2]);
    product *= quadratic(current, dut.is_a[0], dut.is_a[1], dut.is_a[2],
                         dut.gm2_k[0], dut.gm2_k[1], dut.gm2_k[2]);
    product *= quadratic(current, dut.is_a[0], dut.is_a[1], dut.is_a[2],
                         dut.zd2_k[0], dut.zd2_k[1], dut.zd2_k[2]);
    product *= quadratic(current, dut.is_a[0], dut.is_a[1], dut.is_a[2],
                         dut.tout_k[0], dut.tout_k[1], dut.tout_k[2]);
    return 20.0 * $log10(product);
  endfunction

  function automatic real low_edge_db(input integer code);
    return reference_db(code) + quadratic(stack_of(code), dut.is_a[0], dut.is_a[1], dut.is_a[2],
                                          dut.shape_3g1_k[0], dut.shape_3g1_k[1], dut.shape_3g1_k[2]);
  endfunction

  function automatic real high_edge_db(input integer code);
    return reference_db(code) + quadratic(stack_of(code), dut.is_a[0], dut.is_a[1], dut.is_a[2],
                                          dut.shape_4g8_k[0], dut.shape_4g8_k[1], dut.shape_4g8_k[2]);
  endfunction

  function automatic real turn_on_expected_ps();
    return (dut.ton_delay_s + dut.ton_tau_s * $ln(1.0 / (1.0 - $pow(10.0, -TURN_ON_DB / 20.0)))) * 1.0e12;
  endfunction

  // Long enough for s(t) to reach 1.0 in double precision
  task automatic wait_turn_on();
    #((dut.ton_delay_s + 40.0 * dut.ton_tau_s) * 1.0e12);
  endtask

  // TONES
  // Sample n of a tone sits at phase 2 pi n / POINTS, and rf_out is read just before the next
  // sample, so the correlation sums run over whole cycles.
  real    tone_sin, tone_cos;
  integer tone_points;
  bit     tone_zero;   // every rf_out sample was exactly 0.0

  task automatic tone_start();
    tone_sin = 0.0;
    tone_cos = 0.0;
    tone_points = 0;
    tone_zero = 1'b1;
  endtask

  task automatic tone_cycles(input real amplitude, input integer cycles);
    real phase;
    for (int n = 0; n < cycles * POINTS; n++) begin
      phase = 2.0 * PI * n / POINTS;
      rf_in = amplitude * $sin(phase);
      #(STEP_PS);
      tone_sin += rf_out * $sin(phase);
      tone_cos += rf_out * $cos(phase);
      tone_points++;
      if (rf_out != 0.0) tone_zero = 1'b0;
    end
  endtask

  function automatic real tone_gain_db(input real amplitude);
    return 20.0 * $log10(2.0 / tone_points * $sqrt(tone_sin ** 2 + tone_cos ** 2) / amplitude);
  endfunction

  task automatic measure_gain(input real amplitude, input integer cycles, output real gain_db);
    tone_start();
    tone_cycles(amplitude, cycles);
    rf_in = 0.0;
    gain_db = tone_gain_db(amplitude);
  endtask

  task automatic check_gain(input string what, input real gain_db, input real expected_db);
    if (!(magnitude(gain_db - expected_db) <= GAIN_TOL_DB))
      fail($sformatf("%s: gain %.4f dB against the equation's %.4f dB", what, gain_db, expected_db));
  endtask

  // OUTPUTS MUST STAY FINITE
  // The counters are two-state, so they start at 0 without an initialiser that a process could race.
  int  bad_rf_out, bad_atest, bad_noisy, bad_edges;
  bit  bad_seen;
  real first_bad_ps;

  // The monitors watch bit patterns. NaN never equals itself, so Verilator would wake a process
  // on a real that holds NaN again and again until the time step fails to converge.
  wire [63:0]  rf_out_bits = $realtobits(rf_out);
  wire [63:0]  atest_bits = $realtobits(atest);
  wire [63:0]  noisy_bits = $realtobits(noisy_out);
  wire [127:0] edge_bits = {$realtobits(low_out), $realtobits(high_out)};

  // As in the model, Verilator 5.032 takes these monitors and what they call for flops (BLKSEQ).
  // verilator lint_off BLKSEQ
  function automatic void note_bad();
    if (!bad_seen) first_bad_ps = $realtime;
    bad_seen = 1'b1;
  endfunction

  always @(rf_out_bits) if (!finite(rf_out)) begin
    bad_rf_out++;
    note_bad();
  end

  always @(atest_bits) if (!finite(atest)) begin
    bad_atest++;
    note_bad();
  end

  always @(noisy_bits) if (!finite(noisy_out)) begin
    bad_noisy++;
    note_bad();
  end

  always @(edge_bits) if (!finite(low_out) || !finite(high_out)) begin
    bad_edges++;
    note_bad();
  end
  // verilator lint_on BLKSEQ

  // SEQUENCE
  real    gain_db, expected_db, previous_gain_db, previous_expected_db;
  real    start_ps, cross_ps, expected_ps, expected_v;
  real    noise_sum, difference, expected_rms, rms;
  real    cycle_gain_db[$];
  integer warnings_before;
  logic   probe;
  bit     four_state;

  initial begin
    // x and z exist only in a four-state simulator (Icarus); Verilator has two states.
    probe = 1'bx;
    #1;
    four_state = (probe === 1'bx);
    vdd = dut.vdd_v;
    #1;

    // EN LOW
    tone_start();
    tone_cycles(SMALL_V, 4);
    if (!tone_zero) fail("rf_out is not exactly 0.0 with en low");

    // TURN-ON
    // Each cycle's gain stands for the middle of that cycle. The crossing is judged against the
    // settled gain of the same tone, whose own slight compression would otherwise shift it.
    expected_ps = turn_on_expected_ps();
    en = 1'b1;
    start_ps = $realtime;
    while ($realtime - start_ps < expected_ps + 20.0 * PERIOD_PS) begin
      tone_start();
      tone_cycles(SMALL_V, 1);
      cycle_gain_db.push_back(tone_gain_db(SMALL_V));
    end
    rf_in = 0.0;
    wait_turn_on();
    measure_gain(SMALL_V, 4, gain_db);
    check_gain("small tone at code 8 after turn-on", gain_db, dut.s21_db);

    cross_ps = -1.0;
    foreach (cycle_gain_db[i])
      if (cross_ps < 0.0 && cycle_gain_db[i] >= gain_db - TURN_ON_DB) cross_ps = (i + 0.5) * PERIOD_PS;
    if (cross_ps < 0.0)
      fail($sformatf("gain not within %.1f dB of its settled value %.3f ns after en rose", TURN_ON_DB,
                     (expected_ps + 20.0 * PERIOD_PS) / 1000.0));
    else if (!(magnitude(cross_ps - expected_ps) <= 2.0 * PERIOD_PS))
      fail($sformatf("turn-on to within %.1f dB took %.3f ns against %.3f ns", TURN_ON_DB,
                     cross_ps / 1000.0, expected_ps / 1000.0));

    // EVERY CODE
    for (int code = 0; code < 16; code++) begin
      trim = 4'(code);
      #1;
      expected_db = reference_db(code);
      if (!(magnitude(dut.s21_db - expected_db) <= 1.0e-9))
        fail($sformatf("code %0d: s21_db %.6f dB against %.6f dB worked out here", code, dut.s21_db,
                       expected_db));
      if (!(magnitude(low_edge.s21_db - low_edge_db(code)) <= 1.0e-9))
        fail($sformatf("code %0d: s21_db at 3.1 GHz %.6f dB against %.6f dB worked out here", code,
                       low_edge.s21_db, low_edge_db(code)));
      if (!(magnitude(high_edge.s21_db - high_edge_db(code)) <= 1.0e-9))
        fail($sformatf("code %0d: s21_db at 4.8 GHz %.6f dB against %.6f dB worked out here", code,
                       high_edge.s21_db, high_edge_db(code)));
      if (!(magnitude(dut.stack_a - stack_of(code)) <= 1.0e-12))
        fail($sformatf("code %0d: stack_a %.4e A against %.4e A", code, dut.stack_a, stack_of(code)));
      measure_gain(SMALL_V, 4, gain_db);
      check_gain($sformatf("code %0d", code), gain_db, dut.s21_db);
      if (code > 0 &&
          !(magnitude((gain_db - previous_gain_db) - (dut.s21_db - previous_expected_db)) <= GAIN_TOL_DB))
        fail($sformatf("step to code %0d: %.4f dB against the equation's %.4f dB", code,
                       gain_db - previous_gain_db, dut.s21_db - previous_expected_db));
      previous_gain_db = gain_db;
      previous_expected_db = dut.s21_db;
    end

    // NOISE
    // The noisy instance differs from dut only by its noise, so their difference is the noise
    // times the small-signal gain.
    trim = 4'd8;
    #1;
    noise_sum = 0.0;
    for (int n = 0; n < 4000; n++) begin
      rf_in = SMALL_V * $sin(2.0 * PI * n / POINTS);
      #(STEP_PS);
      difference = noisy_out - rf_out;
      noise_sum += difference * difference;
    end
    rf_in = 0.0;
    rms = $sqrt(noise_sum / 4000.0);
    expected_rms = dut.en_v_rthz * $sqrt(noisy.NOISE_BW_HZ) * $pow(10.0, dut.s21_db / 20.0);
    if (!(magnitude(rms / expected_rms - 1.0) <= 0.05))
      fail($sformatf("output noise %.4e V rms against %.4e V rms", rms, expected_rms));
    if (dut.noise_on) fail("noise is on in dut without being asked for");

    // UNKNOWN PINS
    if (four_state) begin
      warnings_before = dut.warnings;
      trim = 4'b1x01;
      #1;
      measure_gain(SMALL_V, 4, gain_db);
      check_gain("trim 1x01", gain_db, reference_db(9));
      if (!(magnitude(dut.s21_db - reference_db(9)) <= 1.0e-9))
        fail($sformatf("trim 1x01: s21_db %.4f dB against code 9's %.4f dB", dut.s21_db, reference_db(9)));
      if (dut.warnings <= warnings_before) fail("no warning for trim 1x01");
      trim = 4'd8;

      warnings_before = dut.warnings;
      atest_en = 1'bx;
      #1;
      if (!(atest == 0.0)) fail($sformatf("atest is %g V with atest_en unknown", atest));
      if (dut.warnings <= warnings_before) fail("no warning for atest_en unknown");
      atest_en = 1'b0;

      warnings_before = dut.warnings;
      en = 1'bx;
      tone_start();
      tone_cycles(SMALL_V, 2);
      if (!tone_zero) fail("rf_out is not exactly 0.0 with en unknown");
      if (dut.warnings <= warnings_before) fail("no warning for en unknown");
      en = 1'bz;
      #1;
      if (!(rf_out == 0.0)) fail("rf_out is not exactly 0.0 with en floating");
      en = 1'b1;
      wait_turn_on();
    end else begin
      $display("en, trim and atest_en not checked at x or z: this simulator has two states only");
    end

    // SUPPLY
    vdd = 0.45 * dut.vdd_v;
    tone_start();
    tone_cycles(SMALL_V, 2);
    if (!tone_zero) fail("rf_out is not exactly 0.0 with vdd below half its value");
    warnings_before = dut.warnings;
    vdd = dut.vdd_v + 0.05;
    #1;
    vdd = dut.vdd_v + 0.06;
    #1;
    if (dut.warnings != warnings_before + 1)
      fail($sformatf("%0d warnings for a supply away from the parameters' own, not one",
                     dut.warnings - warnings_before));
    vdd = dut.vdd_v;
    wait_turn_on();
    measure_gain(SMALL_V, 4, gain_db);
    check_gain("code 8 after the supply came back", gain_db, dut.s21_db);

    // TEST MUX
    trim = 4'd8;
    #1;
    if (!(atest == 0.0)) fail($sformatf("atest is %g V with atest_en low", atest));
    atest_en = 1'b1;
    #(dut.tau_atest_s * 1.0e12);
    expected_v = vbn_of(8) * (1.0 - $exp(-1.0));
    if (!(magnitude(atest - expected_v) <= 0.01 * vbn_of(8)))
      fail($sformatf("atest %.4f V one time constant after atest_en rose, against %.4f V", atest,
                     expected_v));
    #(20.0 * dut.tau_atest_s * 1.0e12);
    if (!(magnitude(atest - vbn_of(8)) <= 1.0e-6))
      fail($sformatf("atest %.6f V against vbn %.6f V at code 8", atest, vbn_of(8)));
    trim = 4'd15;
    #(20.0 * dut.tau_atest_s * 1.0e12);
    if (!(magnitude(atest - vbn_of(15)) <= 1.0e-6))
      fail($sformatf("atest %.6f V against vbn %.6f V at code 15", atest, vbn_of(15)));
    atest_en = 1'b0;
    #1;
    if (!(atest == 0.0)) fail($sformatf("atest is %g V after atest_en fell", atest));
    if (noisy_atest != atest || low_atest != atest || high_atest != atest)
      fail("atest differs between instances that differ only in noise or carrier frequency");

    // RESULT
    if (bad_rf_out > 0) fail($sformatf("rf_out became NaN or inf %0d times", bad_rf_out));
    if (bad_atest > 0) fail($sformatf("atest became NaN or inf %0d times", bad_atest));
    if (bad_noisy > 0) fail($sformatf("rf_out of noisy became NaN or inf %0d times", bad_noisy));
    if (bad_edges > 0) fail($sformatf("rf_out at a band edge became NaN or inf %0d times", bad_edges));
    if (bad_seen) $display("first NaN or inf output at %.3f ns", first_bad_ps / 1000.0);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "lna_tb: %0d failures", failures);
    $finish;
  end

endmodule
