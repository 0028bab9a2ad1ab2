// Trim register from time 0 with rstb low: every output against its reset value
`timescale 1ns / 1ps

module reg_reset_tb;

  logic rstb;
  logic csb = 1'b1;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic [6:0] pins = 7'b1010011;

  `include "reg_dut.svh"

  string names [0:7] = '{"trim0_out", "trim1_out", "trim2_out", "trim3_out",
                         "trim4_out", "trim5_out", "gain_out", "sdo"};
  int unknown_outputs = 0;

  // After reset sel is 0, so the outputs are the pins and sdo is low.
  task automatic sample(input string when);
    logic [7:0] got;
    logic [7:0] want;
    got = {sdo, outs};
    want = {1'b0, pins};
    for (int i = 0; i < 8; i++)
      if (got[i] !== want[i]) begin
        unknown_outputs++;
        $display("%t, %s: %s is %b, reset value %b", $time, when, names[i], got[i], want[i]);
      end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // The #0 lets every always block reach its event control first, so the
    // flip-flops see rstb fall from X at time 0.
    #0 rstb = 1'b0;

    // rstb low
    #1 sample("rstb low");
    #49 sample("rstb low");
    pins = 7'b0101100;
    #1 sample("rstb low, pins moved");
    #49 sample("rstb low");

    // rstb released
    rstb = 1'b1;
    #1 sample("rstb released");
    #99 sample("rstb released");
    pins = 7'b1100101;
    #1 sample("rstb released, pins moved");
    #1000 sample("rstb released");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
