`timescale 1ns / 1ps

module abc_channel_model (
  input  logic       tone,     // high sinks the tone current from MIC, which raises the band current
  input  logic       strobe,   // cmp is decided at the rising edge and held until the next one
  input  logic       cal_en,   // tone pair and comparator on
  input  logic       hold,     // envelope forgotten while high; the circuit releases fast to its quiet level
  input  logic [5:0] code,
  input  logic       half,
  input  logic [5:0] trim,     // 32 is mid trim; more trim lowers the reference
  output logic       cmp
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_NS = 250.0;
  localparam real STEP_S = STEP_NS * 1e-9;
  localparam int LINES_MAX = 1000;

  // microphone current drawn from MIC in the sense of the tone's high half (nA), set by a testbench
  real sound_na = 0.0;
  // comparison offset as a fraction of the band mean, added to the band's deviation
  real offset_frac = 0.0;
  real band_na, mean_na, ienv_na, fc_hz;

  // parameters, tt figures unless a file is given
  real fc_unit_hz = 70.81;
  real n_base = 34.55;
  real q = 3.846;
  real pole_hz = 37280.0;
  real gain_dc = 0.0746;
  real band_dc_na = 24.37;
  real tone_na = 33.24;
  real trim_step = 0.0075;
  real mean_hz = 110.0;
  real attack_ms = 0.2035;
  real release_ms = 33.56;
  real ienv_gain = 1.248;

  // filter states, normalised to the quiet band current
  real x1, x2, x3, envelope_na;
  real f0_hz, input_na, drive, rectified, tau_ms;

  // icarus takes no string case expression, hence the chain
  function automatic int set_parameter(input string name, input real number);
    if (name == "fc_unit_hz") fc_unit_hz = number;
    else if (name == "n_base") n_base = number;
    else if (name == "q") q = number;
    else if (name == "pole_hz") pole_hz = number;
    else if (name == "gain_dc") gain_dc = number;
    else if (name == "band_dc_na") band_dc_na = number;
    else if (name == "tone_na") tone_na = number;
    else if (name == "trim_step") trim_step = number;
    else if (name == "mean_hz") mean_hz = number;
    else if (name == "attack_ms") attack_ms = number;
    else if (name == "release_ms") release_ms = number;
    else if (name == "ienv_gain") ienv_gain = number;
    else return -1;
    return 0;
  endfunction

  // the dac law gives the resonator's f0, and fc is where the band lags 90 degrees behind the pole
  task automatic tune;
    f0_hz = fc_unit_hz * (n_base + code + 0.5 * half);
    fc_hz = f0_hz / $sqrt(1.0 + f0_hz / (q * pole_hz));
  endtask

  // parameter file
  initial begin
    string path, line, name, text, rest;
    int file, fields;
    real number;
    string given[12];
    int count;

    count = 0;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "model parameters: cannot open %s", path);
      for (int i = 0; i < LINES_MAX && !$feof(file); i++) begin
        line = "";
        if ($fgets(line, file) == 0)
          break;
        // $sscanf in Verilator returns -1 when a line has fewer fields than the format,
        // so the three-field count only serves to flag extra text
        name = "";
        fields = $sscanf(line, "%s %s %s", name, text, rest);
        if (name == "" || name.substr(0, 0) == "#")
          continue;
        if (fields == 3 || $sscanf(line, "%s %f", name, number) != 2)
          $fatal(1, "model parameters: cannot parse line %0d of %s: %s", i + 1, path, line);
        if (set_parameter(name, number) != 0)
          $fatal(1, "model parameters: unknown name %s in %s", name, path);
        for (int k = 0; k < count; k++)
          if (given[k] == name)
            $fatal(1, "model parameters: %s repeats in %s", name, path);
        given[count] = name;
        count++;
      end
      $fclose(file);

      // a file must give every figure, so that no tt default hides a missing fit
      if (count != 12)
        $fatal(1, "model parameters: %s gives %0d of 12 figures", path, count);
    end

    x1 = 0.0;
    x2 = 1.0;
    x3 = 1.0;
    envelope_na = 0.0;
    band_na = band_dc_na;
    mean_na = band_dc_na;
    ienv_na = 0.0;
    tune();
  end

  always #(STEP_NS) begin
    tune();

    input_na = sound_na;
    if (cal_en)
      input_na += tone ? tone_na : -tone_na;

    drive = 1.0 + gain_dc * input_na / band_dc_na;

    // resonant low-pass
    x1 += STEP_S * 2.0 * PI * f0_hz * (drive - x1 / q - x2);
    x2 += STEP_S * 2.0 * PI * f0_hz * x1;

    // the input and band nodes add a far pole, which sets the phase at fc
    x3 += (1.0 - $exp(-STEP_S * 2.0 * PI * pole_hz)) * (x2 - x3);
    band_na = band_dc_na * x3;
    if (band_na < 0.0)
      band_na = 0.0;

    // mean tracker
    mean_na += STEP_S * 2.0 * PI * mean_hz * (band_na - mean_na);

    // full-wave rectifier and peak detector
    rectified = band_na > mean_na ? band_na - mean_na : mean_na - band_na;
    tau_ms = rectified > envelope_na ? attack_ms : release_ms;
    envelope_na += STEP_S * 1e3 / tau_ms * (rectified - envelope_na);
    if (hold)
      envelope_na = 0.0;
    ienv_na = ienv_gain * envelope_na;
  end

  // comparison of band_b with the mean copy
  always @(posedge strobe or negedge cal_en)
    if (!cal_en)
      cmp <= 1'b0;
    else
      cmp <= (band_na / mean_na - 1.0 + offset_frac + (trim - 32.0) * trim_step) > 0.0;

  initial cmp = 1'b0;

endmodule
