`timescale 1ns / 1ps

module model_tb;

  localparam int TONES = 5;
  localparam real STEP_NS = 250.0;

  logic tone = 0, strobe = 0, cal_en = 0, hold = 0, half;
  logic [5:0] code, trim = 6'd32;
  logic [TONES-1:0] cmp;

  real frequency_hz[TONES];
  real centre_hz, amplitude_na, start_s, stop_s, record_s, end_s, sample_s;
  int code_value, half_value, file;
  string path;

  initial begin
    if (!$value$plusargs("code=%d", code_value) || !$value$plusargs("half=%d", half_value) ||
        !$value$plusargs("amplitude_na=%f", amplitude_na) || !$value$plusargs("start_s=%f", start_s) ||
        !$value$plusargs("stop_s=%f", stop_s) || !$value$plusargs("record_s=%f", record_s) ||
        !$value$plusargs("end_s=%f", end_s) || !$value$plusargs("sample_s=%f", sample_s) ||
        !$value$plusargs("centre_hz=%f", centre_hz) ||
        !$value$plusargs("out=%s", path))
      $fatal(1, "model_tb: a plusarg is missing");
    // tones at fc/2, fc/sqrt2, fc, sqrt2 fc and 2 fc
    for (int i = 0; i < TONES; i++)
      frequency_hz[i] = centre_hz * 2.0 ** ((i - 2) / 2.0);
    code = code_value[5:0];
    half = half_value[0];
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "model_tb: cannot write %s", path);
    $fwrite(file, "time band0 band1 band2 band3 band4 ienv0 ienv1 ienv2 ienv3 ienv4\n");
  end

  for (genvar i = 0; i < TONES; i++) begin : tones
    abc_channel_model channel (.tone, .strobe, .cal_en, .hold, .code, .half, .trim, .cmp(cmp[i]));

    // stimulus half a step away from the model's own updates
    initial begin
      real now;
      #(STEP_NS / 2);
      forever begin
        now = $realtime * 1e-9;
        if (now >= start_s && now < stop_s)
          channel.sound_na = amplitude_na * $sin(2.0 * 3.14159265358979 * frequency_hz[i] * (now - start_s));
        else
          channel.sound_na = 0.0;
        #(STEP_NS);
      end
    end
  end

  initial begin
    real now;
    #(STEP_NS / 2);
    forever begin
      now = $realtime * 1e-9;
      if (now >= end_s) begin
        $fclose(file);
        $finish;
      end
      if (now >= record_s)
        $fwrite(file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", now,
                tones[0].channel.band_na, tones[1].channel.band_na, tones[2].channel.band_na,
                tones[3].channel.band_na, tones[4].channel.band_na,
                tones[0].channel.ienv_na, tones[1].channel.ienv_na, tones[2].channel.ienv_na,
                tones[3].channel.ienv_na, tones[4].channel.ienv_na);
      #(sample_s * 1e9);
    end
  end

endmodule
