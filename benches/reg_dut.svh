// The trim register under test for the register's benches, which declare rstb, csb, sclk,
// sdi and pins before including this. pins[6] is the gain pin and pins[5:0] trim5 to
// trim0; outs are the register's outputs to the level shifters in the same order.
wire sdo;
wire [6:0] outs;

sadmpd_reg dut (
  .rstb(rstb), .csb(csb), .sclk(sclk), .sdi(sdi), .sdo(sdo),
  .gain(pins[6]), .trim5(pins[5]), .trim4(pins[4]), .trim3(pins[3]),
  .trim2(pins[2]), .trim1(pins[1]), .trim0(pins[0]),
  .gain_out(outs[6]), .trim5_out(outs[5]), .trim4_out(outs[4]), .trim3_out(outs[3]),
  .trim2_out(outs[2]), .trim1_out(outs[1]), .trim0_out(outs[0])
);
