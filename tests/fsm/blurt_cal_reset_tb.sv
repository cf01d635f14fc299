`timescale 1ns / 1ps

module blurt_cal_reset_tb;

  localparam real PERIOD = 100.0;  // ns
  localparam int  LISTED = 20;     // unknown samples printed in full

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp = 1'b0;
  logic        running = 1'b0;
  logic        after_reset = 1'b0;
  logic [5:0]  trim_a, trim_b;
  logic        cal, force_a, force_b, load_off, cap_reset, strobe, done;
  logic [15:0] pattern = 16'hace1;

  int samples = 0;
  int unknowns = 0;
  int listed = 0;

  blurt_cal fsm (
      .clk(clk),
      .rst_n(rst_n),
      .comp(comp),
      .trim_a(trim_a),
      .trim_b(trim_b),
      .cal(cal),
      .force_a(force_a),
      .force_b(force_b),
      .load_off(load_off),
      .cap_reset(cap_reset),
      .strobe(strobe),
      .done(done)
  );

  always #(PERIOD / 2.0) if (running) clk = ~clk;

  // Comparator decisions from a fixed-seed LFSR, changed on the falling edge.
  always @(negedge clk) begin
    pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    comp    = pattern[0];
  end

  // SAMPLING
  // Every output bit that is x or z counts once per sample.
  task automatic sample(input string where);
    logic [18:0] outputs;
    int count;
    outputs = {trim_a, trim_b, cal, force_a, force_b, load_off, cap_reset, strobe, done};
    count = 0;
    for (int position = 0; position < 19; position++)
      if (outputs[position] === 1'bx || outputs[position] === 1'bz) count++;
    samples++;
    unknowns += count;
    if (count != 0 && listed < LISTED) begin
      listed++;
      $display("unknown: %s at %.1f ns, trim_a %b trim_b %b cal %b force_a %b force_b %b load_off %b cap_reset %b strobe %b done %b",
               where, $realtime, trim_a, trim_b, cal, force_a, force_b, load_off, cap_reset, strobe,
               done);
    end
  endtask

  always @(posedge clk) if (rst_n === 1'b0 || after_reset) #1 sample("rising edge");
  always @(negedge clk) if (rst_n === 1'b0 || after_reset) sample("falling edge");

  // RESET SEQUENCE
  initial begin
    // power-up with every flip-flop unknown and the clock stopped
    #20 rst_n = 1'b0;
    #1 sample("reset with the clock stopped");

    // four rising clock edges under reset
    #24 running = 1'b1;
    #335 rst_n = 1'b1;
    after_reset = 1'b1;

    // through both searches into hold
    #(100 * PERIOD);

    // reset in hold, between clock edges
    #37 rst_n = 1'b0;
    #1 sample("reset in hold");
    #(2 * PERIOD) rst_n = 1'b1;

    // reset in mid-search, then a full calibration
    #(31 * PERIOD) rst_n = 1'b0;
    #1 sample("reset in mid-search");
    #(2 * PERIOD) rst_n = 1'b1;
    #(100 * PERIOD);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
