`timescale 1ns / 1ps

module tb_channel;

  localparam real PI = 3.14159265358979;
  localparam real T_CLK = 1.0 / 32768.0;
  localparam real F_TONE = 4096.0;
  localparam real Q = 4.0;
  localparam int HARMONICS = 15;
  localparam int CYCLES_MAX = 20000;

  logic clk = 0, rst_n = 0, cmp = 0;
  logic [5:0] code;
  logic half, done, tone, strobe, cal_en, hold;
  logic [5:0] trim;

  abc_calibration dut (.*);

  real target, offset, trim_step, sound_band, sound_df, df_start, df_step;
  int df_count, phase_count;

  // channel state
  real tone_amp, sound_amp, sound_freq, sound_phase;
  real wc, sigma, wd;
  int tone_ref;
  bit tone_on;
  real event_time, hom_a, hom_b;

  // complex helpers: lowpass gain at w for centre wc
  task automatic lowpass(input real w, input real wcen, output real re, output real im);
    real dr, di, den;
    dr = wcen * wcen - w * w;
    di = w * wcen / Q;
    den = dr * dr + di * di;
    re = wcen * wcen * dr / den;
    im = -wcen * wcen * di / den;
  endtask

  function automatic real centre(input real x);
    return 2.0 * PI * F_TONE * (32.0 + x) / (32.0 + target);
  endfunction

  // steady state of tone plus sound, value and slope
  task automatic steady(input real t, output real y, output real dy);
    real hr, hi, ph, w, cr, ci;
    y = 0.0;
    dy = 0.0;
    if (tone_on) begin
      for (int k = 1; k <= HARMONICS; k += 2) begin
        w = 2.0 * PI * F_TONE * k;
        lowpass(w, wc, hr, hi);
        ph = w * (t - tone_ref * T_CLK);
        cr = $cos(ph);
        ci = $sin(ph);
        // im(h e^jph) and im(j w h e^jph)
        y += tone_amp * 2.0 / PI / k * (hr * ci + hi * cr);
        dy += tone_amp * 2.0 / PI / k * w * (hr * cr - hi * ci);
      end
    end else
      y = -tone_amp / 2.0;
    if (sound_amp != 0.0) begin
      w = 2.0 * PI * sound_freq;
      lowpass(w, wc, hr, hi);
      ph = w * t + sound_phase;
      cr = $cos(ph);
      ci = $sin(ph);
      y += sound_amp * (hr * cr - hi * ci);
      dy += sound_amp * w * (-hr * ci - hi * cr);
    end
  endtask

  task automatic total(input real t, output real y, output real dy);
    real tau, e, c, s;
    steady(t, y, dy);
    tau = t - event_time;
    e = $exp(-sigma * tau);
    c = $cos(wd * tau);
    s = $sin(wd * tau);
    y += e * (hom_a * c + hom_b * s);
    dy += e * ((-sigma * hom_a + wd * hom_b) * c + (-sigma * hom_b - wd * hom_a) * s);
  endtask

  // new centre or tone reference at t: the state is continuous, the rest decays
  task automatic retune(input real t, input real wc_new, input int ref_new, input bit on_new);
    real y, dy, ys, dys;
    total(t, y, dy);
    wc = wc_new;
    sigma = wc / (2.0 * Q);
    wd = wc * $sqrt(1.0 - 1.0 / (4.0 * Q * Q));
    tone_ref = ref_new;
    tone_on = on_new;
    steady(t, ys, dys);
    event_time = t;
    hom_a = y - ys;
    hom_b = (dy - dys + sigma * hom_a) / wd;
  endtask

  always #15258.789 clk = ~clk;

  int cycle, c1, c2, retries_seen, done_cycle;
  bit captured, strobe_last;

  // capture both pass results as the search ends
  always @(negedge clk)
    if (rst_n && dut.state == dut.SEARCH && dut.state_next == dut.FINISH && !captured) begin
      c1 = dut.decided_a;
      c2 = dut.decided_b;
      retries_seen = dut.retries;
      captured = 1;
    end

  task automatic run_case(input real df, input real phase);
    real x, wc_now, y, dy, hr, hi;
    bit expected;
    int ref_now;

    sound_freq = F_TONE + df;
    sound_phase = phase;
    lowpass(2.0 * PI * sound_freq, 2.0 * PI * F_TONE, hr, hi);
    sound_amp = sound_band / $sqrt(hr * hr + hi * hi);

    rst_n = 0;
    cmp = 0;
    captured = 0;
    strobe_last = 0;
    done_cycle = -1;
    c1 = -1;
    c2 = -1;
    retries_seen = -1;
    wc = centre(32.0);
    sigma = wc / (2.0 * Q);
    wd = wc * $sqrt(1.0 - 1.0 / (4.0 * Q * Q));
    tone_on = 0;
    tone_ref = 0;
    event_time = 0.0;
    steady(0.0, y, dy);
    hom_a = -y - tone_amp / 2.0;
    hom_b = (-dy + sigma * hom_a) / wd;
    repeat (3) @(negedge clk);
    rst_n = 1;

    for (cycle = 0; cycle < CYCLES_MAX; cycle++) begin
      @(posedge clk);
      #1;
      if (done) begin
        done_cycle = cycle;
        break;
      end
      if (!cal_en)
        continue;

      x = code + 0.5 * half;
      wc_now = centre(x);
      ref_now = tone_ref;
      expected = tone_on && ((((cycle - tone_ref) % 8) + 8) % 8 < 4);
      if (tone != expected)
        ref_now = tone ? cycle : cycle - 4;
      if (wc_now != wc || ref_now != tone_ref || (tone && !tone_on))
        retune(cycle * T_CLK, wc_now, ref_now, tone_on || tone);

      if (strobe && !strobe_last) begin
        total(cycle * T_CLK, y, dy);
        cmp = (y + offset + (trim - 32.0) * trim_step) > 0.0;
      end
      strobe_last = strobe;
    end

    x = code + 0.5 * half;
    $display("df %7.2f phase %6.1f c1 %2d c2 %2d retries %2d code %2d half %0d x %5.1f trim %2d err %6.2f %% done %7.2f ms",
             df, phase * 180.0 / PI, c1, c2, retries_seen, code, half, x, trim,
             100.0 * (x - target) / (32.0 + target),
             done_cycle < 0 ? -1.0 : done_cycle * T_CLK * 1e3);
  endtask

  initial begin
    if (!$value$plusargs("target=%f", target)) target = 23.3;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if (!$value$plusargs("trim_step=%f", trim_step)) trim_step = 0.0075;
    if (!$value$plusargs("sound=%f", sound_band)) sound_band = 0.0;
    if (!$value$plusargs("df_start=%f", df_start)) df_start = 43.0;
    if (!$value$plusargs("df_step=%f", df_step)) df_step = 1.0;
    if (!$value$plusargs("df_count=%d", df_count)) df_count = 1;
    if (!$value$plusargs("phases=%d", phase_count)) phase_count = 8;

    // tone fundamental sets a band swing of 0.5 of the mean at fc; offset and trim step are
    // fractions of the band mean
    tone_amp = 0.5 * PI / (2.0 * Q);

    for (int i = 0; i < df_count; i++)
      for (int p = 0; p < phase_count; p++)
        run_case(df_start + i * df_step, 2.0 * PI * p / phase_count);
    $finish;
  end

endmodule
