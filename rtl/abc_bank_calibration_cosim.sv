// in = {clk, rst_n, cmp_a, cmp_b}
// out = {code_a[5:0], half_a, code_b[5:0], half_b, done, tone, strobe, cal_en, cal_en_a, cal_en_b, hold, trim[5:0]}
module abc_bank_calibration_cosim (
  input  logic [3:0]  in,
  output logic [26:0] out
);

  abc_calibration #(.CHANNELS(2)) calibration (
    .clk    (in[3]),
    .rst_n  (in[2]),
    .cmp    ({in[0], in[1]}),
    .code   ({out[19:14], out[26:21]}),
    .half   ({out[13], out[20]}),
    .done   (out[12]),
    .tone   (out[11]),
    .strobe (out[10]),
    .cal_en ({out[7], out[8], out[9]}),
    .hold   (out[6]),
    .trim   (out[5:0])
  );

endmodule
