module abc_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  // latch open while clk is low, so the enable can only change between pulses
  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;

endmodule
