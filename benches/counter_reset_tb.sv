// kf_counter reset test (Icarus): outputs after reset, with div_clk running and stopped
`timescale 1ns / 1ps

module counter_reset_tb;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [9:0] count;
  logic       valid;
  logic       ref_run = 1'b1;
  logic       div_run = 1'b0;
  int         unknown_bits = 0;

  kf_counter dut (.*);

  // 25 MHz reference, 190 MHz divided LO (2.63 ns half period)
  always #20 if (ref_run) ref_clk = ~ref_clk;
  always #2.63 if (div_run) div_clk = ~div_clk;

  function automatic int unknown(input logic [10:0] bits);
    int n = 0;
    for (int i = 0; i < 11; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic sample(input string label);
    int n;
    n = unknown({valid, count});
    $display("%-44s count %b, valid %b, unknown bits %0d", label, count, valid, n);
    unknown_bits += n;
  endtask

  task automatic measure();
    @(negedge ref_clk) start = 1'b1;
    repeat (4) @(negedge ref_clk);
    start = 1'b0;
  endtask

  initial begin
    // power-up: reset from time 0, div_clk stopped
    repeat (3) @(negedge ref_clk);
    sample("power-up, in reset, div_clk stopped");
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    sample("power-up, released, div_clk stopped");

    // a window with div_clk stopped times out
    measure();
    wait (valid === 1'b1);
    repeat (2) @(negedge ref_clk);
    sample("time-out, div_clk stopped");

    // reset during a window with div_clk running
    div_run = 1'b1;
    measure();
    repeat (40) @(negedge ref_clk);
    rst_n = 1'b0;
    #1 sample("reset in a window, div_clk running");
    repeat (3) @(negedge ref_clk);
    sample("in reset, div_clk running");
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    sample("released, div_clk running");

    // a full window, then reset with div_clk stopped in the next window
    measure();
    wait (valid === 1'b1);
    sample("measured, div_clk running");
    measure();
    repeat (40) @(negedge ref_clk);
    div_run = 1'b0;
    repeat (2) @(negedge ref_clk);
    rst_n = 1'b0;
    #1 sample("reset in a window, div_clk stopped");
    repeat (3) @(negedge ref_clk);
    sample("in reset, div_clk stopped");
    if (dut.div_count !== '0 || dut.div_window !== 1'b0)
      $fatal(1, "div_clk side not cleared with div_clk stopped: div_count %b, window %b",
             dut.div_count, dut.div_window);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    sample("released, div_clk stopped");

    // both clocks stopped: reset alone must clear the outputs
    div_run = 1'b1;
    measure();
    wait (valid === 1'b1);
    ref_run = 1'b0;
    div_run = 1'b0;
    #100 rst_n = 1'b0;
    #1 sample("reset, both clocks stopped");
    rst_n = 1'b1;

    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "reset test timed out");
  end

endmodule
