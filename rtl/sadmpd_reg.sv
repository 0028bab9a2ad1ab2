// Trim register of sadmpd with its three-wire serial port. A frame is csb low, bits on
// sdi sampled at sclk rising (MSB first) and csb high again; the register takes the
// shifted word at csb rising only if exactly eight bits arrived, so every other frame
// is dropped. While a frame shifts, sdo sends the word held before it. With sel set, the
// register's gain and trim code reach the level shifters in place of the pins.
module sadmpd_reg (
  input  logic rstb,
  input  logic csb,
  input  logic sclk,
  input  logic sdi,
  output logic sdo,

  input  logic gain,
  input  logic trim5,
  input  logic trim4,
  input  logic trim3,
  input  logic trim2,
  input  logic trim1,
  input  logic trim0,

  output logic gain_out,
  output logic trim5_out,
  output logic trim4_out,
  output logic trim3_out,
  output logic trim2_out,
  output logic trim1_out,
  output logic trim0_out
);

  localparam logic [3:0] FRAME_BITS = 4'd8;
  localparam logic [3:0] TOO_MANY = 4'd9;

  // word: sel, gain, sign, magnitude[4:0]
  logic [7:0] word;
  logic [7:0] shift;
  logic [3:0] rises;
  logic [3:0] falls;

  // Each sclk edge keeps its own copy of frame_end, and a copy that differs marks the first
  // edge of a new frame, so no counter needs csb as a reset. frame_end is set to the
  // inverse of the copy at csb rising rather than toggled, because an empty frame would
  // toggle it back to the copy and join the frames on either side of it.
  logic frame_end;
  logic rise_seen;
  logic fall_seen;

  // update at the end of the frame
  always_ff @(posedge csb or negedge rstb) begin
    if (!rstb) begin
      word <= '0;
      frame_end <= 1'b0;
    end else begin
      frame_end <= ~rise_seen;
      if (rise_seen == frame_end && rises == FRAME_BITS)
        word <= shift;
    end
  end

  // shift in, counting to nine at most
  always_ff @(posedge sclk or negedge rstb) begin
    if (!rstb) begin
      shift <= '0;
      rises <= '0;
      rise_seen <= 1'b0;
    end else if (!csb) begin
      shift <= {shift[6:0], sdi};
      rise_seen <= frame_end;
      if (rise_seen != frame_end)
        rises <= 4'd1;
      else if (rises != TOO_MANY)
        rises <= rises + 4'd1;
    end
  end

  // read back, one bit a falling edge
  always_ff @(negedge sclk or negedge rstb) begin
    if (!rstb) begin
      falls <= '0;
      fall_seen <= 1'b0;
    end else if (!csb) begin
      fall_seen <= frame_end;
      if (fall_seen != frame_end)
        falls <= 4'd1;
      else if (falls != FRAME_BITS)
        falls <= falls + 4'd1;
    end
  end

  logic [3:0] sent;
  assign sent = (fall_seen != frame_end) ? 4'd0 : falls;
  assign sdo = !csb && sent < FRAME_BITS && word[3'd7 - sent[2:0]];

  // pins or register
  assign {gain_out, trim5_out, trim4_out, trim3_out, trim2_out, trim1_out, trim0_out} =
    word[7] ? word[6:0] : {gain, trim5, trim4, trim3, trim2, trim1, trim0};

endmodule
