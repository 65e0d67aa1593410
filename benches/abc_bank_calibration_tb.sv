`timescale 1ns / 1ps

module abc_bank_calibration_tb;

  localparam real PI = 3.14159265358979;
  localparam real TONE_A_HZ = 4096.0;
  localparam real TONE_B_HZ = 2048.0;
  localparam real CLOCK_HZ = 32768.0;
  localparam real CLOCK_HALF_NS = 15258.789;
  localparam real SOUND_STEP_NS = 1000.0;
  localparam int CLOCKS_MAX = 9000;
  localparam real TT_TARGET = 24.13;
  localparam real TT_TARGET_B = 25.02;
  localparam real SOUND_LEVEL = 0.25;
  localparam real OFFSET_BAR = 0.03;
  localparam int RELEASE_CLOCKS = 3;
  localparam int CLOCKS_A = 8;
  localparam int CLOCKS_B = 16;
  localparam int NOISE_SEEDS = 6;
  localparam real REPEAT_PHASE = PI / 2.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [1:0] cmp, half;
  logic [11:0] code;
  logic [2:0] cal_en;
  logic [5:0] trim;
  logic done, tone, strobe, hold;
  wire cmp_a, cmp_b;

  abc_calibration #(.CHANNELS(2)) dut (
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

  // the tone pair follows cal_en[0]; each comparator output is held low while its own enable is low
  abc_channel_model model_a (
    .tone   (tone),
    .strobe (strobe),
    .cal_en (cal_en[0]),
    .hold   (hold),
    .code   (code[5:0]),
    .half   (half[0]),
    .trim   (trim),
    .cmp    (cmp_a)
  );

  abc_channel_model model_b (
    .tone   (tone),
    .strobe (strobe),
    .cal_en (cal_en[0]),
    .hold   (hold),
    .code   (code[11:6]),
    .half   (half[1]),
    .trim   (trim),
    .cmp    (cmp_b)
  );

  assign cmp = {cmp_b & cal_en[2], cmp_a & cal_en[1]};

  string group;
  int part, parts, case_index;
  int failures, x_after_reset;
  bit reset_seen, clock_running;

  int result_code_a, result_half_a, result_code_b, result_half_b;
  int result_repeats_a, result_repeats_b, result_widened, result_clocks;
  bit result_done;
  real result_setting_a, result_setting_b, result_fc_error_a, result_fc_error_b, result_done_ms;

  // clock, stopped while low
  always begin
    #(CLOCK_HALF_NS);
    if (clock_running)
      clk = ~clk;
  end

  // steady sound at MIC, which reaches both channels
  real sound_amplitude_na, sound_hz, sound_phase;

  always begin
    #(SOUND_STEP_NS);
    if (sound_amplitude_na != 0.0)
      model_a.sound_na = sound_amplitude_na * $sin(2.0 * PI * sound_hz * $realtime * 1e-9 + sound_phase);
    else
      model_a.sound_na = 0.0;
    model_b.sound_na = model_a.sound_na;
  end

  // a sound locked to the tone of each channel in turn, from the start of its calibration
  bit sound_follows_tone;

  always @(posedge cal_en[0])
    if (sound_follows_tone)
      sound_phase = REPEAT_PHASE - 2.0 * PI * TONE_A_HZ * $realtime * 1e-9;

  always @(posedge cal_en[2])
    if (sound_follows_tone) begin
      sound_hz = TONE_B_HZ;
      sound_phase = REPEAT_PHASE - 2.0 * PI * TONE_B_HZ * $realtime * 1e-9;
      sound_amplitude_na = sound_na(SOUND_LEVEL, TONE_B_HZ, TONE_B_HZ);
    end

  // B's comparison driven by noise: a fresh random read at each strobe, from a fixed seed
  bit noise_on;
  logic noise_read;
  integer noise_state;

  always @(posedge strobe)
    if (noise_on)
      noise_read = $random(noise_state) & 1;

  // unknown output bits, from the first reset on
  logic [26:0] outputs;
  assign outputs = {code[5:0], half[0], code[11:6], half[1], done, tone, strobe, cal_en, hold, trim};

  always @(clk or rst_n)
    if (reset_seen)
      #1 for (int i = 0; i < 27; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          x_after_reset++;

  // clock edges since the last reset release, the edges at which the controls change, and the
  // trim's moves, of which a reversal restarts at a step of 1 (B's restart at mid is no move)
  int edges, cal_en_rise, cal_en_fall, cal_en_a_fall, cal_en_b_rise, cal_en_b_fall, hold_fall, done_rise;
  int strobe_first, strobe_first_b, strobe_last, tone_first, tone_last;
  int trim_last, trim_move, trim_jumps;
  logic [6:0] controls, controls_last;
  assign controls = {done, hold, cal_en, strobe, tone};

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      edges++;
      #1;
      if (cal_en[0] && !controls_last[2]) cal_en_rise = edges;
      if (!cal_en[0] && controls_last[2]) cal_en_fall = edges;
      if (!cal_en[1] && controls_last[3]) cal_en_a_fall = edges;
      if (cal_en[2] && !controls_last[4]) cal_en_b_rise = edges;
      if (!cal_en[2] && controls_last[4]) cal_en_b_fall = edges;
      if (!hold && controls_last[5]) hold_fall = edges;
      if (done && !controls_last[6]) done_rise = edges;
      if (strobe && !controls_last[1] && strobe_first == 0) strobe_first = edges;
      if (strobe && !controls_last[1] && cal_en[2] && strobe_first_b == 0) strobe_first_b = edges;
      if (!strobe && controls_last[1]) strobe_last = edges;
      if (tone && !controls_last[0] && tone_first == 0) tone_first = edges;
      if (tone != controls_last[0]) tone_last = edges;

      if (cal_en[2] && !controls_last[4]) begin
        trim_move = 0;
      end else if (!$isunknown(trim) && int'(trim) != trim_last) begin
        if (trim_move != 0 && (int'(trim) > trim_last) != (trim_move > 0)
            && (int'(trim) - trim_last > 1 || trim_last - int'(trim) > 1)) begin
          $display("miss trim reversal from %0d to %0d after a move of %0d", trim_last, trim, trim_move);
          trim_jumps++;
        end
        trim_move = int'(trim) - trim_last;
      end
      trim_last = int'(trim);
      controls_last = controls;
    end

  // repeats in A, and the rounds of B by their width
  int repeats_a, narrow_rounds, wide_rounds, first_bit_wrong;
  real zero_a, zero_b;

  always @(posedge clk)
    if (rst_n === 1'b1 && dut.state == dut.SEARCH && dut.period_end && dut.periods == 5'd15 && dut.bit_index == 3'd0) begin
      if (!dut.channel)
        repeats_a = dut.retries;
      else if (dut.narrow)
        narrow_rounds++;
      else
        wide_rounds++;
    end

  // B's first bit, in each pass, against the side of A's code on which B's zero lies
  always @(posedge clk)
    if (rst_n === 1'b1 && dut.state == dut.SEARCH && dut.channel && dut.narrow && dut.retries == 2'd0
        && dut.period_end && dut.periods == 5'd15 && dut.bit_index == 3'd3) begin
      if ((dut.decided_a[3] == 1'b1) != (zero_b > dut.window + 8.0) && (zero_b - dut.window - 8.0) ** 2 > 1.0)
        first_bit_wrong++;
      if ((dut.decided_b[3] == 1'b1) != (zero_b > dut.window + 8.0) && (zero_b - dut.window - 8.0) ** 2 > 1.0)
        first_bit_wrong++;
    end

  // band gain of a channel tuned to f0 (nA of band current per nA at MIC); both channels share Q,
  // the far pole and the dc gain
  function automatic real band_gain(input real frequency, input real f0);
    real ratio, re, im, pole;
    ratio = frequency / f0;
    re = 1.0 - ratio * ratio;
    im = ratio / model_a.q;
    pole = frequency / model_a.pole_hz;
    return model_a.gain_dc / $sqrt((re * re + im * im) * (1.0 + pole * pole));
  endfunction

  // resonator f0 at which fc is the tone
  function automatic real target_f0(input real tone_hz);
    real a;
    a = tone_hz * tone_hz / (model_a.q * model_a.pole_hz);
    return (a + $sqrt(a * a + 4.0 * tone_hz * tone_hz)) / 2.0;
  endfunction

  // Band minus mean at the early strobe over the mean, from the square tone's odd harmonics, as
  // in the single channel's bench. The half-code checks are taken against its zero.
  function automatic real strobe_deviation(input real tone_hz, input real fc_unit_hz, input real mean_hz,
                                           input real setting);
    real f0, ratio, re, im, pole_re, pole_im, mean_re, mean_im, g_re, g_im, t_re, t_im, den, value;
    f0 = fc_unit_hz * (model_a.n_base + setting);
    value = 0.0;
    for (int k = 1; k <= 15; k += 2) begin
      ratio = k * tone_hz / f0;
      re = 1.0 - ratio * ratio;
      im = ratio / model_a.q;
      den = re * re + im * im;
      g_re = re / den;
      g_im = -im / den;
      pole_re = 1.0 / (1.0 + (k * tone_hz / model_a.pole_hz) ** 2);
      pole_im = -(k * tone_hz / model_a.pole_hz) * pole_re;
      t_re = g_re * pole_re - g_im * pole_im;
      t_im = g_re * pole_im + g_im * pole_re;
      mean_im = k * tone_hz / mean_hz;
      mean_re = mean_im * mean_im / (1.0 + mean_im * mean_im);
      mean_im = mean_im / (1.0 + mean_im * mean_im);
      g_re = t_re * mean_re - t_im * mean_im;
      value += 4.0 / (PI * k) * (((k % 4) == 1) ? g_re : -g_re);
    end
    return value * model_a.gain_dc * model_a.tone_na / model_a.band_dc_na;
  endfunction

  function automatic real strobe_zero(input real tone_hz, input real fc_unit_hz, input real mean_hz);
    real low, high, middle;
    low = -8.0;
    high = 72.0;
    for (int i = 0; i < 40; i++) begin
      middle = (low + high) / 2.0;
      if ((strobe_deviation(tone_hz, fc_unit_hz, mean_hz, middle) > 0.0)
          == (strobe_deviation(tone_hz, fc_unit_hz, mean_hz, high) > 0.0))
        high = middle;
      else
        low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  task automatic place_targets(input real setting_a, input real setting_b);
    model_a.fc_unit_hz = target_f0(TONE_A_HZ) / (model_a.n_base + setting_a);
    model_b.fc_unit_hz = target_f0(TONE_B_HZ) / (model_b.n_base + setting_b);
    zero_a = strobe_zero(TONE_A_HZ, model_a.fc_unit_hz, model_a.mean_hz);
    zero_b = strobe_zero(TONE_B_HZ, model_b.fc_unit_hz, model_b.mean_hz);
  endtask

  function automatic bit within_half_a;
    return result_done && result_setting_a - zero_a <= 0.5 && zero_a - result_setting_a <= 0.5;
  endfunction

  function automatic bit within_half_b;
    return result_done && result_setting_b - zero_b <= 0.5 && zero_b - result_setting_b <= 0.5;
  endfunction

  // clocks from the reset release to DONE for the rounds that the run took
  function automatic int sequence_clocks(input int rounds_a, input int rounds_narrow, input int rounds_wide);
    return RELEASE_CLOCKS + CLOCKS_A * (32 + 96 * rounds_a)
           + CLOCKS_B * (dut.B_TRIM_PERIODS + 64 * rounds_narrow + 96 * rounds_wide + 32);
  endfunction

  function automatic bit nominal_time;
    return result_clocks == sequence_clocks(1, 1, 0);
  endfunction

  function automatic bit sequence_time;
    return result_clocks == sequence_clocks(result_repeats_a + 1, narrow_rounds, wide_rounds);
  endfunction

  task automatic release_reset;
    @(negedge clk);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    repeat (3) @(negedge clk);
    if (done !== 1'b0 || cal_en !== 3'b000 || tone !== 1'b0 || strobe !== 1'b0) begin
      $display("miss control reset_values done %b cal_en %b tone %b strobe %b", done, cal_en, tone, strobe);
      failures++;
    end
    edges = 0;
    controls_last = controls;
    trim_last = 32;
    trim_move = 0;
    {cal_en_rise, cal_en_fall, cal_en_a_fall, cal_en_b_rise, cal_en_b_fall, hold_fall, done_rise} = '0;
    {strobe_first, strobe_first_b, strobe_last, tone_first, tone_last} = '0;
    {repeats_a, narrow_rounds, wide_rounds} = '0;
    rst_n = 1'b1;
  endtask

  task automatic wait_done;
    result_done = 1'b0;
    for (int i = 0; i < CLOCKS_MAX && !result_done; i++) begin
      @(posedge clk);
      #2 result_done = (done === 1'b1);
    end
    result_code_a = code[5:0];
    result_half_a = half[0];
    result_code_b = code[11:6];
    result_half_b = half[1];
    result_setting_a = result_code_a + 0.5 * result_half_a;
    result_setting_b = result_code_b + 0.5 * result_half_b;
    result_repeats_a = repeats_a;
    result_repeats_b = narrow_rounds + wide_rounds - 1;
    result_widened = wide_rounds > 0;
    result_fc_error_a = 100.0 * (model_a.fc_hz - TONE_A_HZ) / TONE_A_HZ;
    result_fc_error_b = 100.0 * (model_b.fc_hz - TONE_B_HZ) / TONE_B_HZ;
    result_clocks = result_done ? done_rise : -1;
    result_done_ms = result_done ? done_rise / CLOCK_HZ * 1e3 : -1.0;
  endtask

  // sound at MIC (nA) that gives the chosen fraction of the band mean in the channel of a tone
  function automatic real sound_na(input real level, input real frequency, input real tone_hz);
    return level * model_a.band_dc_na / band_gain(frequency, target_f0(tone_hz));
  endfunction

  // the same in whichever channel it reaches more
  function automatic real sound_both_na(input real level, input real frequency);
    real a, b;
    a = sound_na(level, frequency, TONE_A_HZ);
    b = sound_na(level, frequency, TONE_B_HZ);
    return a < b ? a : b;
  endfunction

  task automatic calibrate(input real setting_a, input real setting_b, input real offset_b, input real amplitude_na,
                           input real frequency, input real phase);
    place_targets(setting_a, setting_b);
    model_b.offset_frac = offset_b;
    sound_hz = frequency;
    sound_phase = phase;
    sound_amplitude_na = amplitude_na;
    release_reset();
    wait_done();
    sound_amplitude_na = 0.0;
    model_b.offset_frac = 0.0;
  endtask

  task automatic report(input string name, input real setting_a, input real setting_b, input real offset_b,
                        input real frequency, input real phase, input bit passed);
    $display({"case %s target_a %.2f target_b %.2f zero_a %.2f zero_b %.2f offset_b %.3f sound_hz %.1f phase %.0f ",
              "code_a %0d half_a %0d code_b %0d half_b %0d error_a_codes %.2f error_b_codes %.2f ",
              "fc_error_a_pct %.2f fc_error_b_pct %.2f repeats_a %0d repeats_b %0d widened %0d done %0d ",
              "done_clocks %0d done_ms %.2f verdict %s"},
             name, setting_a, setting_b, zero_a, zero_b, offset_b, frequency, phase * 180.0 / PI,
             result_code_a, result_half_a, result_code_b, result_half_b, result_setting_a - zero_a,
             result_setting_b - zero_b, result_fc_error_a, result_fc_error_b, result_repeats_a, result_repeats_b,
             result_widened, result_done, result_clocks, result_done_ms, passed ? "pass" : "miss");
  endtask

  function automatic bit mine;
    mine = (case_index % parts) == part;
    case_index++;
  endfunction

  // both channels in reach: each within half a code, no repeat, DONE at the nominal count; B
  // within 8 codes of A takes its short round, farther it falls back to the full round
  task automatic run_targets;
    real targets_a[12] = '{1.3, 4.6, 61.7, 58.2, 31.6, 32.4, TT_TARGET, 8.5, 24.0, 40.0, 20.0, 56.0};
    real targets_b[12] = '{2.9, 1.2, 60.4, 62.5, 32.4, 31.6, TT_TARGET_B, 14.9, 36.5, 28.0, 4.0, 61.0};
    real out_a[6] = '{-4.0, 68.0, 30.0, 30.0, 60.0, 2.0};
    real out_b[6] = '{3.0, 60.0, -4.0, 68.0, 66.0, -3.0};
    int missed;
    bit passed, far, a_out, b_out;
    missed = 0;
    foreach (targets_a[i]) begin
      calibrate(targets_a[i], targets_b[i], 0.0, 0.0, TONE_B_HZ, 0.0);
      far = targets_b[i] - targets_a[i] > 7.0 || targets_a[i] - targets_b[i] > 7.0;
      passed = within_half_a() && within_half_b() && result_repeats_a == 0 && sequence_time()
               && (far ? result_widened && result_repeats_b == 1 : !result_widened && result_repeats_b == 0);
      report(far ? "target_far" : "targets", targets_a[i], targets_b[i], 0.0, 0.0, 0.0, passed);
      missed += !passed;
    end

    // one channel out of reach: code 0 below, 63 above, the other within half a code
    foreach (out_a[i]) begin
      calibrate(out_a[i], out_b[i], 0.0, 0.0, TONE_B_HZ, 0.0);
      a_out = out_a[i] < 0.0 || out_a[i] > 63.0;
      b_out = out_b[i] < 0.0 || out_b[i] > 63.0;
      passed = result_done && sequence_time()
               && (a_out ? result_code_a == (out_a[i] < 0.0 ? 0 : 63) : within_half_a())
               && (b_out ? result_code_b == (out_b[i] < 0.0 ? 0 : 63) : within_half_b());
      report(a_out ? "reach_a" : "reach_b", out_a[i], out_b[i], 0.0, 0.0, 0.0, passed);
      missed += !passed;
    end

    $display("failures_targets = %0d", missed);
    failures += missed;
  endtask

  // B's comparison offset, both signs, which the trim must take out after its restart at mid
  task automatic run_offsets;
    real offsets[8] = '{0.02, 0.05, 0.08, 0.1, 0.15, 0.2, 0.24, 0.3};
    real tolerated;
    bit passed, holding;
    tolerated = 0.0;
    holding = 1'b1;
    first_bit_wrong = 0;
    foreach (offsets[i]) begin
      passed = 1'b1;
      for (int sign = 1; sign >= -1; sign -= 2) begin
        calibrate(TT_TARGET, TT_TARGET_B, sign * offsets[i], 0.0, TONE_B_HZ, 0.0);
        passed &= within_half_b();
        report("offset_b", TT_TARGET, TT_TARGET_B, sign * offsets[i], 0.0, 0.0, within_half_b());
      end
      holding &= passed;
      if (holding)
        tolerated = offsets[i];
    end
    $display("offset_b_tolerated = %.3f", tolerated);
    $display("first_bit_wrong = %0d", first_bit_wrong);
    $display("failures_offset = %0d", tolerated < OFFSET_BAR);
    failures += tolerated < OFFSET_BAR;
  endtask

  // B's comparison reads noise: B must end at code 0 with DONE, A at its own code
  task automatic run_noise;
    int caught;
    bit passed;
    caught = 0;
    for (int seed = 1; seed <= NOISE_SEEDS; seed++) begin
      noise_state = seed;
      noise_read = 1'b0;
      noise_on = 1'b1;
      force cmp_b = noise_read;
      calibrate(TT_TARGET, TT_TARGET_B, 0.0, 0.0, TONE_B_HZ, 0.0);
      release cmp_b;
      noise_on = 1'b0;
      passed = within_half_a() && result_code_b == 0 && result_half_b == 0;
      report("noise_b", TT_TARGET, TT_TARGET_B, 0.0, 0.0, 0.0, passed);
      caught += passed;
    end
    $display("noise_b_caught = %0d", caught);
  endtask

  // steady sound 0 to 1 kHz above B's tone through the whole run, at a quarter of the band mean in
  // the channel that it reaches more
  task automatic run_sound;
    real offsets_hz[8] = '{0.0, 21.5, 43.0, 100.0, 200.0, 400.0, 700.0, 1000.0};
    bit passed;
    foreach (offsets_hz[i])
      for (int p = 0; p < 4; p++) begin
        if (!mine())
          continue;
        calibrate(TT_TARGET, TT_TARGET_B, 0.0, sound_both_na(SOUND_LEVEL, TONE_B_HZ + offsets_hz[i]),
                  TONE_B_HZ + offsets_hz[i], PI / 2.0 * p);
        passed = result_done && result_fc_error_a <= 5.0 && result_fc_error_a >= -5.0
                 && result_fc_error_b <= 5.0 && result_fc_error_b >= -5.0 && sequence_time();
        report("sound", TT_TARGET, TT_TARGET_B, 0.0, offsets_hz[i], PI / 2.0 * p, passed);
      end
  endtask

  // the sequence, repeats, resets, a stopped clock and comparisons that fail in one channel
  task automatic run_control;
    int missed;
    bit passed;
    missed = 0;

    // nominal run: every control edge at its clock
    calibrate(TT_TARGET, TT_TARGET_B, 0.0, 0.0, TONE_B_HZ, 0.0);
    passed = within_half_a() && within_half_b() && nominal_time()
             && cal_en_rise == RELEASE_CLOCKS && tone_first == RELEASE_CLOCKS
             && strobe_first == RELEASE_CLOCKS + CLOCKS_A * dut.TRIM_START + 2
             && cal_en_a_fall == RELEASE_CLOCKS + CLOCKS_A * (32 + 96) && cal_en_b_rise == cal_en_a_fall
             && strobe_first_b == cal_en_b_rise + 4
             && cal_en_b_fall == result_clocks - CLOCKS_B * 32 && cal_en_fall == cal_en_b_fall
             && strobe_last == cal_en_fall && tone_last == cal_en_fall - CLOCKS_B / 2
             && hold_fall == result_clocks && done_rise == result_clocks;
    $display("edge_cal_en_rise = %0d", cal_en_rise);
    $display("edge_tone_first = %0d", tone_first);
    $display("edge_strobe_first = %0d", strobe_first);
    $display("edge_cal_en_a_fall = %0d", cal_en_a_fall);
    $display("edge_cal_en_b_rise = %0d", cal_en_b_rise);
    $display("edge_strobe_first_b = %0d", strobe_first_b);
    $display("edge_tone_last = %0d", tone_last);
    $display("edge_strobe_last = %0d", strobe_last);
    $display("edge_cal_en_b_fall = %0d", cal_en_b_fall);
    $display("edge_cal_en_fall = %0d", cal_en_fall);
    $display("edge_hold_fall = %0d", hold_fall);
    $display("edge_done_rise = %0d", done_rise);
    report("sequence", TT_TARGET, TT_TARGET_B, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    // two repeats in each channel: a sound at A's tone during A and at B's tone during B pushes
    // every pair of passes apart
    sound_follows_tone = 1'b1;
    calibrate(TT_TARGET, TT_TARGET_B, 0.0, sound_na(SOUND_LEVEL, TONE_A_HZ, TONE_A_HZ), TONE_A_HZ, REPEAT_PHASE);
    sound_follows_tone = 1'b0;
    passed = result_done && result_repeats_a == 2 && result_repeats_b == 2 && sequence_time()
             && result_fc_error_a <= 5.0 && result_fc_error_a >= -5.0
             && result_fc_error_b <= 5.0 && result_fc_error_b >= -5.0;
    report("repeats", TT_TARGET, TT_TARGET_B, 0.0, 0.0, REPEAT_PHASE, passed);
    missed += !passed;

    // reset in A's search, in B's search and after DONE; each run after it is nominal
    place_targets(TT_TARGET, TT_TARGET_B);
    release_reset();
    repeat (RELEASE_CLOCKS + CLOCKS_A * 70) @(posedge clk);
    release_reset();
    wait_done();
    passed = within_half_a() && within_half_b() && nominal_time();
    report("reset_in_search_a", TT_TARGET, TT_TARGET_B, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    release_reset();
    @(posedge cal_en[2]);
    repeat (CLOCKS_B * 20) @(posedge clk);
    release_reset();
    wait_done();
    passed = within_half_a() && within_half_b() && nominal_time();
    report("reset_in_search_b", TT_TARGET, TT_TARGET_B, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    repeat (20) @(posedge clk);
    release_reset();
    repeat (RELEASE_CLOCKS + 1) @(posedge clk);
    passed = !done && cal_en === 3'b011;
    wait_done();
    passed &= within_half_a() && within_half_b() && nominal_time();
    report("reset_after_done", TT_TARGET, TT_TARGET_B, 0.0, 0.0, 0.0, passed);
    missed += !passed;

    // clock stopped for 5 ms in A's search, then in B's search
    for (int channel = 0; channel < 2; channel++) begin
      release_reset();
      if (channel)
        @(posedge cal_en[2]);
      repeat (CLOCKS_A * 90) @(posedge clk);
      @(negedge clk);
      clock_running = 1'b0;
      #(5e6);
      clock_running = 1'b1;
      wait_done();
      passed = within_half_a() && within_half_b() && nominal_time();
      report(channel ? "clock_stop_b" : "clock_stop_a", TT_TARGET, TT_TARGET_B, 0.0, 0.0, 0.0, passed);
      missed += !passed;
    end

    // B's comparison stuck low or high: B ends at code 0 or 63, A keeps its code
    for (int level = 0; level <= 1; level++) begin
      if (level) force cmp_b = 1'b1;
      else force cmp_b = 1'b0;
      calibrate(TT_TARGET, TT_TARGET_B, 0.0, 0.0, TONE_B_HZ, 0.0);
      release cmp_b;
      passed = result_done && within_half_a() && (result_code_b == 0 || result_code_b == 63) && result_half_b == 0;
      report(level ? "cmp_b_stuck_high" : "cmp_b_stuck_low", TT_TARGET, TT_TARGET_B, 0.0, 0.0, 0.0, passed);
      missed += !passed;
    end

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

    // channel B: half the dac unit, the mean tracker's corner halved with its fc
    model_b.fc_unit_hz = model_a.fc_unit_hz / 2.0;
    model_b.mean_hz = model_a.mean_hz / 2.0;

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
    if (group == "all" || group == "noise")
      run_noise();
    if (group == "all" || group == "sound")
      run_sound();

    $display("trim_jumps = %0d", trim_jumps);
    failures += trim_jumps;
    $display("failures = %0d", failures);
    $display("x_after_reset = %0d", x_after_reset);
    $finish;
  end

endmodule
