// in = {clk, rst_n, cmp}, out = {code[5:0], half, done, tone, strobe, cal_en, hold, trim[5:0]}
module abc_calibration_cosim #(
  parameter int TONE_CLOCKS = 8,
  parameter int TRIM_START = 16
) (
  input  logic [2:0]  in,
  output logic [17:0] out
);

  abc_calibration #(.TONE_CLOCKS(TONE_CLOCKS), .TRIM_START(TRIM_START)) calibration (
    .clk    (in[2]),
    .rst_n  (in[1]),
    .cmp    (in[0]),
    .code   (out[17:12]),
    .half   (out[11]),
    .done   (out[10]),
    .tone   (out[9]),
    .strobe (out[8]),
    .cal_en (out[7]),
    .hold   (out[6]),
    .trim   (out[5:0])
  );

endmodule
