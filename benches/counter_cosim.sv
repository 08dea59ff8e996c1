// kf_counter in ngspice's d_cosim (Icarus): one input vector, one output vector
`timescale 1ns / 1ps

module counter_cosim (
  input  logic [3:0]  controls,
  output logic [12:0] observed
);

  logic [9:0] count;
  logic       valid;

  kf_counter dut (
    .ref_clk (controls[0]),
    .div_clk (controls[1]),
    .rst_n   (controls[2]),
    .start   (controls[3]),
    .count   (count),
    .valid   (valid)
  );

  // The bench also sees the window (to average fmon over it) and whether the div_clk
  // side is all clear (the reset check with div_clk stopped).
  assign observed = {dut.div_count == 10'd0 && dut.window_sync == 2'b00 && !dut.window_last,
                     dut.window, valid, count};

endmodule
