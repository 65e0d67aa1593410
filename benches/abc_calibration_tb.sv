`timescale 1ns / 1ps

module abc_calibration_tb;

  localparam real PI = 3.14159265358979;
  localparam real TARGET_HZ = 4096.0;
  localparam real CLOCK_HALF_NS = 15258.789;
  localparam real SOUND_STEP_NS = 1000.0;
  localparam int CLOCKS_MAX = 4000;
  localparam real DONE_LAST_MS = 45.0;
  localparam real TT_TARGET = 24.13;
  localparam real SOUND_LEVEL = 0.25;
  localparam real OFFSET_BAR = 0.03;
  localparam int RELEASE_CLOCKS = 3;
  localparam int NOISE_SEEDS = 12;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cmp;
  logic [5:0] code, trim;
  logic half, done, tone, strobe, cal_en, hold;

  abc_calibration dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .code   (code),
    .half   (half),
    .done   (done),
    .tone   (tone),
    .strobe (strobe),
    .cal_en (cal_en),
    .hold   (hold),
    .trim   (trim)
  );

  abc_channel_model model (
    .tone   (tone),
    .strobe (strobe),
    .cal_en (cal_en),
    .hold   (hold),
    .code   (code),
    .half   (half),
    .trim   (trim),
    .cmp    (cmp)
  );

  string group;
  int result_code, result_half, result_repeats;
  bit result_done;
  real result_setting, result_fc_error, result_done_ms;
  int part, parts, case_index;
  int failures, x_after_reset, sound_cases, sound_within, noise_cases, noise_caught;
  bit reset_seen, clock_running;

  // clock, stopped while low
  always begin
    #(CLOCK_HALF_NS);
    if (clock_running)
      clk = ~clk;
  end

  // steady sound at MIC
  real sound_amplitude_na, sound_hz, sound_phase;

  always begin
    #(SOUND_STEP_NS);
    if (sound_amplitude_na != 0.0)
      model.sound_na = sound_amplitude_na * $sin(2.0 * PI * sound_hz * $realtime * 1e-9 + sound_phase);
    else
      model.sound_na = 0.0;
  end

  // a comparison driven by noise: a fresh random read at each strobe, from a fixed seed
  bit noise_on;
  logic noise_read;
  integer noise_state;

  always @(posedge strobe)
    if (noise_on)
      noise_read = $random(noise_state) & 1;

  // unknown output bits, from the first reset on
  logic [17:0] outputs;
  assign outputs = {code, half, done, tone, strobe, cal_en, hold, trim};

  always @(clk or rst_n)
    if (reset_seen)
      #1 for (int i = 0; i < 18; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          x_after_reset++;

  // a reversal of the trim restarts at a step of 1
  int trim_now, trim_last, trim_move, trim_jumps;

  always @(trim or rst_n)
    if (rst_n !== 1'b1) begin
      trim_last = 32;
      trim_move = 0;
    end else if (!$isunknown(trim) && int'(trim) != trim_last) begin
      trim_now = int'(trim);
      if (trim_move != 0 && (trim_now > trim_last) != (trim_move > 0) && (trim_now - trim_last > 1 || trim_last - trim_now > 1)) begin
        $display("miss trim reversal from %0d to %0d after a move of %0d", trim_last, trim_now, trim_move);
        trim_jumps++;
      end
      trim_move = trim_now - trim_last;
      trim_last = trim_now;
    end

  // band gain of the tuned channel (nA of band current per nA at MIC)
  function automatic real band_gain(input real frequency, input real f0);
    real ratio, re, im, pole;
    ratio = frequency / f0;
    re = 1.0 - ratio * ratio;
    im = ratio / model.q;
    pole = frequency / model.pole_hz;
    return model.gain_dc / $sqrt((re * re + im * im) * (1.0 + pole * pole));
  endfunction

  // resonator f0 at which fc is the target, then the dac unit that puts it at the chosen setting
  function automatic real target_f0;
    real a;
    a = TARGET_HZ * TARGET_HZ / (model.q * model.pole_hz);
    return (a + $sqrt(a * a + 4.0 * TARGET_HZ * TARGET_HZ)) / 2.0;
  endfunction

  // Band minus mean at the early strobe over the mean, from the square tone's odd harmonics. The
  // mean copy's ripple in quadrature shifts the zero by 0.2 to 0.4 codes from fc = 4096 Hz, so the
  // half-code checks are taken against this zero, which is what the logic can find.
  function automatic real strobe_deviation(input real setting);
    real f0, ratio, re, im, pole_re, pole_im, mean_re, mean_im, g_re, g_im, t_re, t_im, den, value;
    f0 = model.fc_unit_hz * (model.n_base + setting);
    value = 0.0;
    for (int k = 1; k <= 15; k += 2) begin
      ratio = k * TARGET_HZ / f0;
      re = 1.0 - ratio * ratio;
      im = ratio / model.q;
      den = re * re + im * im;
      g_re = re / den;
      g_im = -im / den;
      pole_re = 1.0 / (1.0 + (k * TARGET_HZ / model.pole_hz) ** 2);
      pole_im = -(k * TARGET_HZ / model.pole_hz) * pole_re;
      t_re = g_re * pole_re - g_im * pole_im;
      t_im = g_re * pole_im + g_im * pole_re;
      mean_im = k * TARGET_HZ / model.mean_hz;
      mean_re = mean_im * mean_im / (1.0 + mean_im * mean_im);
      mean_im = mean_im / (1.0 + mean_im * mean_im);
      g_re = t_re * mean_re - t_im * mean_im;
      // sin(k pi / 2 + arg) of the harmonic, times its magnitude
      value += 4.0 / (PI * k) * (((k % 4) == 1) ? g_re : -g_re);
    end
    return value * model.gain_dc * model.tone_na / model.band_dc_na;
  endfunction

  function automatic real strobe_zero;
    real low, high, middle;
    low = -8.0;
    high = 72.0;
    for (int i = 0; i < 40; i++) begin
      middle = (low + high) / 2.0;
      if ((strobe_deviation(middle) > 0.0) == (strobe_deviation(high) > 0.0))
        high = middle;
      else
        low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  real zero_setting;

  task automatic place_target(input real setting);
    model.fc_unit_hz = target_f0() / (model.n_base + setting);
    zero_setting = strobe_zero();
  endtask

  function automatic bit within_half;
    return result_done && result_setting - zero_setting <= 0.5 && zero_setting - result_setting <= 0.5;
  endfunction

  task automatic release_reset;
    @(negedge clk);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    repeat (3) @(negedge clk);
    if (done !== 1'b0 || cal_en !== 1'b0 || tone !== 1'b0 || strobe !== 1'b0) begin
      $display("miss control reset_values done %b cal_en %b tone %b strobe %b", done, cal_en, tone, strobe);
      failures++;
    end
    rst_n = 1'b1;
  endtask

  task automatic wait_done(input real release_ns);
    result_done = 1'b0;
    for (int i = 0; i < CLOCKS_MAX && !result_done; i++) begin
      @(posedge clk);
      #1 result_done = (done === 1'b1);
    end
    result_code = code;
    result_half = half;
    result_setting = code + 0.5 * half;
    result_repeats = dut.retries;
    result_fc_error = 100.0 * (model.fc_hz - TARGET_HZ) / TARGET_HZ;
    result_done_ms = ($realtime - release_ns) * 1e-6;
  endtask

  task automatic calibrate(input real setting, input real offset, input real sound_level, input real frequency,
                           input real phase);
    real release_ns;
    place_target(setting);
    model.offset_frac = offset;
    sound_hz = frequency;
    sound_phase = phase;
    sound_amplitude_na = sound_level * model.band_dc_na / band_gain(frequency, target_f0());
    release_reset();
    release_ns = $realtime;
    wait_done(release_ns);
    sound_amplitude_na = 0.0;
  endtask

  task automatic report(input string name, input real setting, input real offset, input real frequency,
                        input real phase, input bit passed);
    $display("case %s target %.2f zero %.2f offset %.3f sound_hz %.1f phase %.0f code %0d half %0d error_codes %.2f fc_error_pct %.2f repeats %0d done %0d done_ms %.2f verdict %s",
             name, setting, zero_setting, offset, frequency, phase * 180.0 / PI, result_code, result_half,
             result_setting - zero_setting, result_fc_error, result_repeats, result_done, result_done_ms,
             passed ? "pass" : "miss");
  endtask

  function automatic bit mine;
    mine = (case_index % parts) == part;
    case_index++;
  endfunction

  // in-reach targets without sound: DONE without a repeat in time, setting within half a code
  task automatic run_targets;
    real targets[12] = '{1.3, 6.8, 13.6, 19.4, TT_TARGET, 28.9, 31.6, 32.4, 37.7, 44.2, 52.8, 61.7};
    int missed;
    bit passed;
    missed = 0;
    foreach (targets[i]) begin
      if (!mine())
        continue;
      calibrate(targets[i], 0.0, 0.0, TARGET_HZ, 0.0);
      passed = within_half() && result_repeats == 0 && result_done_ms <= DONE_LAST_MS;
      report("targets", targets[i], 0.0, 0.0, 0.0, passed);
      missed += !passed;
    end
    $display("failures_targets = %0d", missed);
    failures += missed;
  endtask

  // comparison offset, both signs; tolerated while the setting stays within half a code
  task automatic run_offsets;
    real offsets[12] = '{0.05, 0.1, 0.15, 0.2, 0.22, 0.24, 0.26, 0.3, 0.4, 0.5, 0.6, 1.0};
    real tolerated;
    bit passed, holding;
    tolerated = 0.0;
    holding = 1'b1;
    foreach (offsets[i]) begin
      passed = 1'b1;
      for (int sign = 1; sign >= -1; sign -= 2) begin
        calibrate(TT_TARGET, sign * offsets[i], 0.0, TARGET_HZ, 0.0);
        passed &= within_half();
        report("offset", TT_TARGET, sign * offsets[i], 0.0, 0.0, within_half());
      end
      holding &= passed;
      if (holding)
        tolerated = offsets[i];
    end
    $display("offset_tolerated = %.3f", tolerated);
    $display("failures_offset = %0d", tolerated < OFFSET_BAR);
    failures += tolerated < OFFSET_BAR;
  endtask

  // steady sound at a quarter of the band mean, 0 to 1 kHz above the tone, four phases each
  task automatic run_sound;
    real offsets_hz[11] = '{0.0, 43.0, 100.0, 200.0, 300.0, 400.0, 500.0, 600.0, 700.0, 850.0, 1000.0};
    bit passed;
    foreach (offsets_hz[i])
      for (int p = 0; p < 4; p++) begin
        if (!mine())
          continue;
        calibrate(TT_TARGET, 0.0, SOUND_LEVEL, TARGET_HZ + offsets_hz[i], PI / 2.0 * p);
        passed = result_done && result_fc_error <= 5.0 && result_fc_error >= -5.0;
        report("sound", TT_TARGET, 0.0, offsets_hz[i], PI / 2.0 * p, passed);
        sound_cases++;
        sound_within += passed;
      end
    $display("sound_cases = %0d", sound_cases);
    $display("sound_within = %0d", sound_within);
  endtask

  // a comparison that reads noise must end at code 0 with DONE, not at a setting that looks valid
  task automatic run_noise;
    bit passed;
    for (int seed = 1; seed <= NOISE_SEEDS; seed++) begin
      if (!mine())
        continue;
      noise_state = seed;
      noise_read = 1'b0;
      noise_on = 1'b1;
      force dut.cmp = noise_read;
      calibrate(TT_TARGET, 0.0, 0.0, TARGET_HZ, 0.0);
      release dut.cmp;
      noise_on = 1'b0;
      passed = result_done && result_code == 0 && result_half == 0;
      report("noise", TT_TARGET, 0.0, 0.0, 0.0, passed);
      if (!passed)
        $display("miss noise seed %0d ended at code %0d half %0d done %0d", seed, result_code, result_half, result_done);
      noise_cases++;
      noise_caught += passed;
    end
    $display("noise_cases = %0d", noise_cases);
    $display("noise_caught = %0d", noise_caught);
  endtask

  // resets, a stopped clock and targets out of reach
  task automatic run_control;
    real release_ns;
    int missed;
    bit passed;
    missed = 0;

    // reset during the search
    place_target(TT_TARGET);
    release_reset();
    repeat (8 * 70) @(posedge clk);
    release_reset();
    release_ns = $realtime;
    wait_done(release_ns);
    passed = within_half() && result_repeats == 0 && result_done_ms <= DONE_LAST_MS;
    report("reset_in_search", TT_TARGET, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    // reset after done
    repeat (20) @(posedge clk);
    release_reset();
    release_ns = $realtime;
    repeat (RELEASE_CLOCKS + 1) @(posedge clk);
    passed = !done && cal_en;
    wait_done(release_ns);
    passed &= within_half();
    report("reset_after_done", TT_TARGET, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    // clock stopped for 5 ms in the search
    release_reset();
    release_ns = $realtime;
    repeat (8 * 90) @(posedge clk);
    @(negedge clk);
    clock_running = 1'b0;
    #(5e6);
    clock_running = 1'b1;
    wait_done(release_ns);
    passed = within_half();
    report("clock_stop", TT_TARGET, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    // reset asserted with the clock stopped, then released 1 ns before a rising edge, where the
    // synchroniser must hold the logic for exactly its own clocks
    repeat (20) @(posedge clk);
    @(negedge clk);
    clock_running = 1'b0;
    #(CLOCK_HALF_NS);
    rst_n = 1'b0;
    #100;
    passed = !done && !cal_en && !hold && !tone && !strobe;
    clock_running = 1'b1;
    repeat (3) @(negedge clk);
    #(CLOCK_HALF_NS - 1.0);
    rst_n = 1'b1;
    release_ns = $realtime;
    for (int i = 1; i <= RELEASE_CLOCKS + 1; i++) begin
      @(posedge clk);
      #1 passed &= (cal_en === (i >= RELEASE_CLOCKS));
    end
    wait_done(release_ns);
    passed &= within_half();
    report("reset_at_edge", TT_TARGET, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    // comparison that never works: cmp stuck low, stuck high, or an offset beyond the trim's range
    for (int level = 0; level <= 1; level++) begin
      if (level) force dut.cmp = 1'b1;
      else force dut.cmp = 1'b0;
      calibrate(TT_TARGET, 0.0, 0.0, TARGET_HZ, 0.0);
      release dut.cmp;
      passed = result_done && (result_code == 0 || result_code == 63) && result_half == 0;
      report(level ? "cmp_stuck_high" : "cmp_stuck_low", TT_TARGET, 0.0, 0.0, 0.0, passed);
      missed += !passed;
    end

    for (int sign = 1; sign >= -1; sign -= 2) begin
      calibrate(60.0, sign * 0.6, 0.0, TARGET_HZ, 0.0);
      passed = result_done && (result_code == 0 || result_code == 63) && result_half == 0;
      report("offset_beyond_trim", 60.0, sign * 0.6, 0.0, 0.0, passed);
      missed += !passed;
    end

    // out of reach
    calibrate(-4.0, 0.0, 0.0, TARGET_HZ, 0.0);
    passed = result_done && result_code == 0;
    report("below_reach", -4.0, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    calibrate(68.0, 0.0, 0.0, TARGET_HZ, 0.0);
    passed = result_done && result_code == 63;
    report("above_reach", 68.0, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    $display("failures_control = %0d", missed);
    failures += missed;
  endtask

  initial begin
    clock_running = 1'b1;
    sound_amplitude_na = 0.0;
    if (!$value$plusargs("group=%s", group))
      group = "all";
    if (!$value$plusargs("part=%d", part))
      part = 0;
    if (!$value$plusargs("parts=%d", parts))
      parts = 1;

    // power-up: reset asserted from an unknown level
    #1 rst_n = 1'b0;
    reset_seen = 1'b1;
    #1000;

    if (group == "all" || group == "control")
      run_control();
    if (group == "all" || group == "targets")
      run_targets();
    if (group == "all" || group == "offset")
      run_offsets();
    if (group == "all" || group == "sound")
      run_sound();
    if (group == "all" || group == "noise")
      run_noise();

    $display("trim_jumps = %0d", trim_jumps);
    failures += trim_jumps;
    $display("failures = %0d", failures);
    $display("x_after_reset = %0d", x_after_reset);
    $finish;
  end

endmodule
