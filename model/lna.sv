`timescale 1ps/1fs

// Real-number model of the UWB low-band LNA macro.
module lna #(
  parameter real    F_CARRIER_HZ = 4.0e9,   // frequency the gain is read at
  parameter real    TICKS_PER_TAU = 100.0,  // updates of s(t) and atest per time constant
  parameter bit     NOISE = 1'b0,           // +lna_noise also turns it on
  parameter integer NOISE_SEED = 2417,
  parameter real    NOISE_BW_HZ = 1.7e9
) (
  input  real        rf_in,     // half the open-circuit source voltage, as at a matched 50 ohm input (V)
  output real        rf_out,    // voltage across a 50 ohm load, so rf_out/rf_in is S21 (V)
  input  real        vdd,       // supply (V)
  input  logic       en,        // 1 turns the bias and the stack on
  input  logic [3:0] trim,      // stack current code, binary, bit 0 is one unit
  input  logic       atest_en,  // 1 connects vbn to atest
  output real        atest      // bias node on the tester pin (V)
);

  // In Verilator 5.032 a process woken by a real or an event is taken for a flop, and its blocking
  // assignments are flagged (BLKSEQ). The model holds no flop, and Verilator 5.046 no longer warns.
  // verilator lint_off BLKSEQ

  // The model is memoryless. Its gain is taken at F_CARRIER_HZ and applied to every sample of rf_in.
  localparam real F_LOW_HZ = 3.1e9;
  localparam real F_MID_HZ = 4.0e9;
  localparam real F_HIGH_HZ = 4.8e9;
  localparam real PS = 1e-12;   // seconds per time unit

  // PARAMETERS FROM THE FILE
  real vdd_v, temp_c;
  real i0_a, iu_a, i2_a, w1, w2, w3;
  real vbn0_v, dvbn0_v, dvbn1_v, dvbn2_v, dvbn3_v;
  real tau_atest_s;
  real is_a[0:2];
  real hin_k[0:2], gm1_k[0:2], zd1_k[0:2], tc_k[0:2], gm2_k[0:2], zd2_k[0:2], tout_k[0:2];
  real shape_3g1_k[0:2], shape_4g8_k[0:2];   // band shape against 4.0 GHz (dB)
  real k3_per_v2, vsat_v, en_v_rthz;
  real ton_delay_s, ton_tau_s;

  // STATE SEEN BY BENCHES
  real    s21_db = 0.0;   // equation's gain at the present code, without s(t)
  real    stack_a = 0.0;
  integer warnings = 0;

  // INTERNAL STATE
  bit     ready = 1'b0;
  bit     noise_on;
  integer noise_seed = NOISE_SEED;
  real    noise_rms_v;
  real    x_peak_v;
  real    gain;          // linear gain at F_CARRIER_HZ
  real    vbn_v;
  logic   en_seen = 1'b0;
  bit     on = 1'b0;
  real    on_since_s;
  bit     fully_on = 1'b0;   // s(t) has reached 1.0
  real    tick_s;
  bit     supply_warned = 1'b0;
  real    atest_since_s;
  event   wake;

  // FILE READING
  string path;
  string file_names[$];
  real   file_values[$];
  bit    file_used[$];

  function automatic bit blank(input byte character);
    return character == " " || character == "\t" || character == "\015" || character == "\n";   // \015 is CR
  endfunction

  function automatic bit digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Simulators differ on what $sscanf returns for trailing text, so the whole field is checked
  // here first: [sign] digits [. digits] [e [sign] digits], with a digit before any exponent.
  function automatic bit number_text(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic string stripped(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  task automatic read_file();
    int    fd, line_number, equals, count;
    string line, name, number;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lna: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      line = stripped(line);
      if (line.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=" && equals < 0) equals = i;
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "lna: %s line %0d is not 'name = value': %s", path, line_number, line);
      name = stripped(line.substr(0, equals - 1));
      number = stripped(line.substr(equals + 1, line.len() - 1));
      if (!number_text(number))
        $fatal(1, "lna: %s line %0d has no number after '=': %s", path, line_number, line);
      count = $sscanf(number, "%f", value);
      if (count != 1 || value - value != 0.0)
        $fatal(1, "lna: %s line %0d: '%s' does not read as a finite number", path, line_number, number);
      foreach (file_names[i])
        if (file_names[i] == name)
          $fatal(1, "lna: %s line %0d sets %s a second time", path, line_number, name);
      file_names.push_back(name);
      file_values.push_back(value);
      file_used.push_back(1'b0);
    end
    if (!$feof(fd)) $fatal(1, "lna: reading %s stopped before its end, after line %0d", path, line_number);
    $fclose(fd);
  endtask

  function automatic real lookup(input string name);
    foreach (file_names[i])
      if (file_names[i] == name) begin
        file_used[i] = 1'b1;
        return file_values[i];
      end
    $fatal(1, "lna: %s does not set %s", path, name);
    return 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("lna_params=%s", path)) path = "lna_params.txt";
    read_file();

    vdd_v = lookup("vdd_v");
    temp_c = lookup("temp_c");
    i0_a = lookup("i0_a");
    iu_a = lookup("iu_a");
    i2_a = lookup("i2_a");
    w1 = lookup("w1");
    w2 = lookup("w2");
    w3 = lookup("w3");
    vbn0_v = lookup("vbn0_v");
    dvbn0_v = lookup("dvbn0_v");
    dvbn1_v = lookup("dvbn1_v");
    dvbn2_v = lookup("dvbn2_v");
    dvbn3_v = lookup("dvbn3_v");
    tau_atest_s = lookup("tau_atest_s");
    for (int k = 0; k < 3; k++) begin
      is_a[k] = lookup($sformatf("is_%0d", k));
      hin_k[k] = lookup($sformatf("hin_%0d", k));
      gm1_k[k] = lookup($sformatf("gm1_%0d", k));
      zd1_k[k] = lookup($sformatf("zd1_%0d", k));
      tc_k[k] = lookup($sformatf("tc_%0d", k));
      gm2_k[k] = lookup($sformatf("gm2_%0d", k));
      zd2_k[k] = lookup($sformatf("zd2_%0d", k));
      tout_k[k] = lookup($sformatf("tout_%0d", k));
      shape_3g1_k[k] = lookup($sformatf("shape_3g1_%0d", k));
      shape_4g8_k[k] = lookup($sformatf("shape_4g8_%0d", k));
    end
    k3_per_v2 = lookup("k3_per_v2");
    vsat_v = lookup("vsat_v");
    en_v_rthz = lookup("en_v_rthz");
    ton_delay_s = lookup("ton_delay_s");
    ton_tau_s = lookup("ton_tau_s");

    foreach (file_names[i])
      if (!file_used[i]) $fatal(1, "lna: %s sets an unknown parameter %s", path, file_names[i]);
    if (!(is_a[0] < is_a[1] && is_a[1] < is_a[2]))
      $fatal(1, "lna: %s must give is_0 < is_1 < is_2", path);
    if (!(vdd_v > 0.0 && vsat_v > 0.0 && tau_atest_s > 0.0 && ton_tau_s > 0.0 && ton_delay_s >= 0.0))
      $fatal(1, "lna: %s must give positive vdd_v, vsat_v, tau_atest_s and ton_tau_s, and a ton_delay_s of at least 0",
             path);

    noise_on = NOISE || $test$plusargs("lna_noise");
    noise_rms_v = en_v_rthz * $sqrt(NOISE_BW_HZ);   // rms = en sqrt(B)
    if (k3_per_v2 > 0.0) x_peak_v = 1.0 / $sqrt(3.0 * k3_per_v2);   // peak of x - k3 x^3
    tick_s = ((ton_tau_s < tau_atest_s) ? ton_tau_s : tau_atest_s) / TICKS_PER_TAU;
    if (tick_s < 1.0e-15) $fatal(1, "lna: tick of %g s is below the 1 fs precision", tick_s);

    atest = 0.0;
    rf_out = 0.0;
    ready = 1'b1;
    update_code();
    update_power();
    update_atest_enable();
    evaluate();
  end

  // HELPERS
  task automatic warn(input string message);
    warnings++;
    $warning("lna: %s", message);
  endtask

  function automatic real now_s();
    return $realtime * PS;
  endfunction

  function automatic bit known(input logic level);
    return level === 1'b0 || level === 1'b1;
  endfunction

  // Lagrange basis at the stack current, set by update_code
  real basis[0:2];

  function automatic real at_stack(input real p0, input real p1, input real p2);
    return basis[0] * p0 + basis[1] * p1 + basis[2] * p2;   // p(I) = sum l_k(I) p_k
  endfunction

  // CODE, CURRENT AND GAIN
  task automatic update_code();
    real b0, b1, b2, b3, units;
    real hin, gm1, zd1, tc, gm2, zd2, tout, g4;
    real shape_db, low_weight, high_weight;

    if ($isunknown(trim)) warn($sformatf("trim is %b, unknown bits taken as 0", trim));
    b0 = (trim[0] === 1'b1) ? 1.0 : 0.0;
    b1 = (trim[1] === 1'b1) ? 1.0 : 0.0;
    b2 = (trim[2] === 1'b1) ? 1.0 : 0.0;
    b3 = (trim[3] === 1'b1) ? 1.0 : 0.0;

    units = b0 + w1 * b1 + w2 * b2 + w3 * b3;   // n = b0 + w1 b1 + w2 b2 + w3 b3
    stack_a = i0_a + iu_a * units + i2_a * units * units;   // I = i0 + iu n + i2 n^2
    vbn_v = vbn0_v + dvbn0_v * b0 + dvbn1_v * b1 + dvbn2_v * b2 + dvbn3_v * b3;   // vbn = vbn0 + sum dvbnK bK

    basis[0] = (stack_a - is_a[1]) * (stack_a - is_a[2]) / ((is_a[0] - is_a[1]) * (is_a[0] - is_a[2]));   // l0(I)
    basis[1] = (stack_a - is_a[0]) * (stack_a - is_a[2]) / ((is_a[1] - is_a[0]) * (is_a[1] - is_a[2]));   // l1(I)
    basis[2] = (stack_a - is_a[0]) * (stack_a - is_a[1]) / ((is_a[2] - is_a[0]) * (is_a[2] - is_a[1]));   // l2(I)
    hin = at_stack(hin_k[0], hin_k[1], hin_k[2]);
    gm1 = at_stack(gm1_k[0], gm1_k[1], gm1_k[2]);
    zd1 = at_stack(zd1_k[0], zd1_k[1], zd1_k[2]);
    tc = at_stack(tc_k[0], tc_k[1], tc_k[2]);
    gm2 = at_stack(gm2_k[0], gm2_k[1], gm2_k[2]);
    zd2 = at_stack(zd2_k[0], zd2_k[1], zd2_k[2]);
    tout = at_stack(tout_k[0], tout_k[1], tout_k[2]);
    g4 = hin * gm1 * zd1 * tc * gm2 * zd2 * tout;   // S21 at 4 GHz = hin gm1 zd1 tc gm2 zd2 tout

    low_weight = (F_CARRIER_HZ - F_MID_HZ) * (F_CARRIER_HZ - F_HIGH_HZ) /
                 ((F_LOW_HZ - F_MID_HZ) * (F_LOW_HZ - F_HIGH_HZ));    // Lagrange weight of 3.1 GHz
    high_weight = (F_CARRIER_HZ - F_LOW_HZ) * (F_CARRIER_HZ - F_MID_HZ) /
                  ((F_HIGH_HZ - F_LOW_HZ) * (F_HIGH_HZ - F_MID_HZ));  // Lagrange weight of 4.8 GHz
    shape_db = at_stack(shape_3g1_k[0], shape_3g1_k[1], shape_3g1_k[2]) * low_weight +
               at_stack(shape_4g8_k[0], shape_4g8_k[1], shape_4g8_k[2]) * high_weight;   // shape(f, I)
    s21_db = 20.0 * $log10(g4) + shape_db;   // S21 = 20 log10(g4) + shape
    gain = $pow(10.0, s21_db / 20.0);
  endtask

  // POWER STATE
  task automatic update_power();
    bit was_on;

    was_on = on;
    if (!known(en) && en !== en_seen) warn($sformatf("en is %b, taken as off", en));
    en_seen = en;
    on = (en === 1'b1) && (vdd >= 0.5 * vdd_v);   // below half the supply the bias is off
    if (on && !was_on) on_since_s = now_s();
    if (!on) fully_on = 1'b0;
    if (on && !supply_warned && (vdd > vdd_v + 0.03 || vdd < vdd_v - 0.03)) begin
      supply_warned = 1'b1;
      warn($sformatf("vdd is %.3f V, the parameters were made at %.3f V and %.1f C", vdd, vdd_v, temp_c));
    end
  endtask

  function automatic real turn_on();
    real late_s, factor;
    if (!on) return 0.0;
    if (fully_on) return 1.0;
    late_s = now_s() - on_since_s - ton_delay_s;
    factor = (late_s <= 0.0) ? 0.0 : 1.0 - $exp(-late_s / ton_tau_s);   // s = 1 - exp(-(t - t_en - delay)/tau)
    fully_on = (factor == 1.0);
    return factor;
  endfunction

  // SYNCASYNCNET is a rule for reset nets of flops. Verilator applies it to these event-driven
  // tasks, whose pins it takes for resets, so it is off from here to the end of the test mux.
  // verilator lint_off SYNCASYNCNET

  // RF PATH
  task automatic evaluate();
    real x, u;
    integer seed;
    if (!on) begin
      rf_out = 0.0;
      return;
    end
    x = rf_in;

    // The seed goes through a local copy. Verilator 5.032 drops the update of a module-level seed
    // passed to $dist_normal straight, so every sample came out the same.
    if (noise_on) begin
      seed = noise_seed;
      x = x + noise_rms_v * $dist_normal(seed, 0, 1000000) * 1.0e-6;   // x = rf_in + n
      noise_seed = seed;
    end

    // Past the peak of the cubic at 1/sqrt(3 k3) the input is held at the peak, so a large input
    // saturates instead of folding the output back through zero.
    if (k3_per_v2 > 0.0 && x > x_peak_v) x = x_peak_v;
    if (k3_per_v2 > 0.0 && x < -x_peak_v) x = -x_peak_v;
    u = x - k3_per_v2 * x * x * x;                                  // u = x - k3 x^3
    rf_out = vsat_v * $tanh(turn_on() * gain * u / vsat_v);         // rf_out = vsat tanh(s g u / vsat)
  endtask

  // TEST MUX
  function automatic real atest_target();
    return on ? vbn_v : 0.0;   // the bias off leaves vbn at vss
  endfunction

  task automatic settle_atest();
    real elapsed_s, target;
    if (atest_en !== 1'b1) begin
      atest = 0.0;
      return;
    end
    elapsed_s = now_s() - atest_since_s;
    target = atest_target();
    atest = target + (atest - target) * $exp(-elapsed_s / tau_atest_s);   // vbn + (atest - vbn) exp(-dt/tau)
    atest_since_s = now_s();
  endtask

  task automatic update_atest_enable();
    if (!known(atest_en)) warn($sformatf("atest_en is %b, atest taken as undriven", atest_en));
    atest_since_s = now_s();
    if (atest_en !== 1'b1) atest = 0.0;
  endtask

  // verilator lint_on SYNCASYNCNET

  // EVENTS
  // atest is brought up to date before each change of its target, so it settles from where it was.
  always @(rf_in) if (ready) evaluate();

  always @(en, vdd) if (ready) begin
    settle_atest();
    update_power();
    evaluate();
    -> wake;
  end

  always @(trim) if (ready) begin
    settle_atest();
    update_code();
    evaluate();
    -> wake;
  end

  always @(atest_en) if (ready) begin
    update_atest_enable();
    -> wake;
  end

  // TICK
  // The tick stops once s(t) and atest have reached their final values in double precision,
  // so a long chip-level run carries no events from the model while nothing settles.
  function automatic bit settling();
    return (on && turn_on() < 1.0) || (atest_en === 1'b1 && atest != atest_target());
  endfunction

  always begin
    wait (ready);
    if (!settling()) @(wake);
    #(tick_s / PS);
    settle_atest();
    evaluate();
  end

  // verilator lint_on BLKSEQ

endmodule
