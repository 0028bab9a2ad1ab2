// Self-checking testbench of the trim register against a frame-level reference model
`timescale 1ns / 1ps

module reg_tb;

  // serial interface limits (ns)
  localparam int LEAD = 25;
  localparam int LAG = 25;
  localparam int GAP = 50;
  localparam int PULSE = 20;
  localparam int PERIOD = 50;
  localparam int SETUP = 10;
  localparam int HOLD = 10;

  logic rstb;
  logic csb = 1'b1;
  logic sclk = 1'b0;
  logic sdi = 1'bx;
  logic [6:0] pins = 7'b0;

  `include "reg_dut.svh"

  // Reference model. It keeps the bits of the current frame as a list and decides at
  // csb rising from the list's length alone.
  logic [7:0] model_word = 8'b0;
  logic [7:0] model_read = 8'b0;
  logic frame_bits [$];
  int model_sent = 0;

  always @(negedge rstb) begin
    model_word = 8'b0;
    model_read = 8'b0;
    frame_bits.delete();
    model_sent = 0;
  end

  always @(negedge csb) begin
    model_read = model_word;
    frame_bits.delete();
    model_sent = 0;
  end

  always @(posedge sclk)
    if (!csb && rstb) frame_bits.push_back(sdi);

  always @(negedge sclk)
    if (!csb && rstb) model_sent++;

  always @(posedge csb) begin
    if (rstb && frame_bits.size() == 8)
      for (int i = 0; i < 8; i++) model_word[7 - i] = frame_bits[i];
    frame_bits.delete();
  end

  function automatic logic [6:0] model_outputs();
    return model_word[7] ? model_word[6:0] : pins;
  endfunction

  function automatic logic model_sdo();
    return !csb && model_sent < 8 && model_read[7 - model_sent];
  endfunction

  // checks
  int failures = 0;
  int checks = 0;

  task automatic check_outputs(input string where);
    logic [6:0] want;
    want = model_outputs();
    checks++;
    if (outs !== want) begin
      failures++;
      $display("%t, %s: outputs %b, model %b (word %b, pins %b)",
               $time, where, outs, want, model_word, pins);
    end
  endtask

  task automatic check_sdo(input string where);
    logic want;
    want = model_sdo();
    checks++;
    if (sdo !== want) begin
      failures++;
      $display("%t, %s: sdo %b, model %b (word sent %b, bits sent %0d)",
               $time, where, sdo, want, model_read, model_sent);
    end
  endtask

  // The outputs may move only at csb rising, at rstb falling or when the pins move.
  realtime allowed_at = 0;

  always @(posedge csb) allowed_at = $realtime;
  always @(negedge rstb) allowed_at = $realtime;

  always @(outs) begin
    checks++;
    if ($realtime != allowed_at) begin
      failures++;
      $display("%t: outputs moved to %b with no csb rising, reset or pin change", $time, outs);
    end
  end

  // stimulus
  int seed = 1;
  int lead, high, low, lag, gap;
  logic tx [0:127];
  logic [7:0] wire_bits = 8'b0;

  always @(posedge sclk)
    if (!csb) wire_bits = {wire_bits[6:0], sdi};

  function automatic int pick(input int count);
    return {$random(seed)} % count;
  endfunction

  task automatic timing_at_limits();
    lead = LEAD;
    lag = LAG;
    gap = GAP;
    if (pick(2)) begin
      high = PULSE;
      low = PERIOD - PULSE;
    end else begin
      high = PERIOD - PULSE;
      low = PULSE;
    end
  endtask

  task automatic timing_relaxed();
    lead = LEAD + pick(100);
    lag = LAG + pick(100);
    gap = GAP + pick(200);
    high = PULSE + pick(60);
    low = PULSE + pick(60);
    if (high + low < PERIOD) low = PERIOD - high;
  endtask

  task automatic timing_any();
    if (pick(2)) timing_at_limits();
    else timing_relaxed();
  endtask

  task automatic move_pins(input string where);
    allowed_at = $realtime;
    pins = pick(128);
    #1 check_outputs(where);
  endtask

  task automatic reset_pulse(input string where);
    #10 rstb = 1'b0;
    #10 check_outputs(where);
    check_sdo(where);
    rstb = 1'b1;
    #10 check_outputs(where);
    check_sdo(where);
  endtask

  // One frame of tx[0] to tx[count - 1]. A reset pulse goes in before bit reset_at (after
  // the last bit when reset_at equals count), and with reset_over_end rstb stays low while
  // csb rises. Every sclk low phase moves the pins with the given chance in percent.
  task automatic send(input int count, input int reset_at, input bit reset_over_end,
                      input int move_percent);
    csb = 1'b0;

    for (int i = 0; i < count; i++) begin
      if (i == reset_at) reset_pulse("rstb inside a frame");
      if (pick(100) < move_percent) #5 move_pins("pins moved inside a frame");
      #((i == 0 ? lead : low) - SETUP) sdi = tx[i];
      #SETUP check_sdo($sformatf("sdo at sclk rising %0d", i + 1));
      check_outputs("outputs inside a frame");
      sclk = 1'b1;
      #HOLD sdi = 1'bx;
      #(high - HOLD) sclk = 1'b0;
    end

    if (reset_at == count) reset_pulse("rstb inside a frame");
    if (count == 0) #lead check_sdo("sdo in an empty frame");
    if (reset_over_end) #5 rstb = 1'b0;
    #(lag - 1) check_sdo("sdo after the last bit");
    #1 csb = 1'b1;
    #1 check_outputs("outputs after csb rising");
    check_sdo("sdo with csb high");
    if (reset_over_end) begin
      rstb = 1'b1;
      #1 check_outputs("outputs after rstb released");
    end
    #(gap - 1);
  endtask

  task automatic write(input logic [7:0] word);
    for (int i = 0; i < 8; i++) tx[i] = word[7 - i];
    send(8, -1, 0, 0);
  endtask

  // Random bits whose last eight on the wire differ from the word held, so a frame that
  // is wrongly taken always shows in the readback.
  task automatic fill(input int count);
    logic [7:0] would_take;
    for (int i = 0; i < count; i++) tx[i] = pick(2);
    would_take = wire_bits;
    for (int i = 0; i < count; i++) would_take = {would_take[6:0], tx[i]};
    if (count > 0 && would_take == model_word) tx[count - 1] = !tx[count - 1];
  endtask

  int lengths [$] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16,
                      24, 40, 56, 72, 100};
  int count;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #0 rstb = 1'b0;
    pins = pick(128);
    #100 check_outputs("rstb low from time 0");
    check_sdo("rstb low from time 0");
    rstb = 1'b1;
    #100 check_outputs("rstb released");

    // every word written and read back, half of them at the interface limits
    for (int i = 0; i < 256; i++) begin
      if (i % 2) timing_at_limits();
      else timing_relaxed();
      write(8'((i * 167 + 89) % 256));
      move_pins("pins moved between frames");
    end
    timing_at_limits();
    write(8'h00);

    // short and long frames, each after a fresh word
    foreach (lengths[k])
      repeat (3) begin
        timing_any();
        write(8'(pick(256)));
        fill(lengths[k]);
        send(lengths[k], -1, 0, 20);
        move_pins("pins moved between frames");
      end

    // frames split by empty frames, which must not join them
    for (int split = 0; split <= 8; split++)
      for (int empties = 1; empties <= 3; empties++) begin
        timing_any();
        write(8'(pick(256)));
        fill(split);
        send(split, -1, 0, 0);
        repeat (empties) send(0, -1, 0, 0);
        fill(8 - split);
        send(8 - split, -1, 0, 0);
        write(8'(pick(256)));
      end

    // rstb inside frames, over csb rising and between frames
    for (int ahead = 0; ahead <= 10; ahead++)
      for (int behind = 0; behind <= 10; behind++) begin
        timing_any();
        write(8'h80 | 8'(pick(128)));
        fill(ahead + behind);
        send(ahead + behind, ahead, 0, 0);
      end
    for (int bits = 0; bits <= 9; bits++) begin
      timing_any();
      write(8'h80 | 8'(pick(128)));
      fill(bits);
      // with sel set, an eight-bit frame taken under reset shows at the outputs
      if (bits == 8) tx[0] = 1'b1;
      send(bits, -1, 1, 0);
    end
    repeat (8) begin
      timing_any();
      write(8'h80 | 8'(pick(128)));
      reset_pulse("rstb between frames");
      move_pins("pins moved after reset");
    end

    // sel between the pins and the register while the pins move
    repeat (40) begin
      timing_any();
      write(8'(pick(256)));
      repeat (3) move_pins("pins moved between frames");
      for (int i = 0; i < 8; i++) tx[i] = pick(2);
      send(8, -1, 0, 60);
      repeat (3) move_pins("pins moved between frames");
    end

    // random traffic
    repeat (600) begin
      timing_any();
      count = pick(3) ? 8 : lengths[pick(lengths.size())];
      fill(count);
      send(count, pick(40) == 0 ? pick(count + 1) : -1, pick(60) == 0, 10);
      if (pick(30) == 0) reset_pulse("rstb between frames");
      if (pick(4) == 0) move_pins("pins moved between frames");
    end

    // last word read back
    write(8'h00);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

  // A hang prints no summary, so the runner fails the bench.
  initial begin
    #10ms;
    $display("reg_tb: stopped at 10 ms without finishing");
    $fatal(1);
  end

endmodule
