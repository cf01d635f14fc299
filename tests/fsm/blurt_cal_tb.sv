`timescale 1ns / 1ps

`ifndef MODEL
`define MODEL blurt_model
`endif

package cal_bench;
  localparam real PERIOD    = 100.0;          // ns, 10 MHz
  localparam real RELEASE   = 1030.0;         // ns, first reset release, between clock edges
  localparam real PULSE     = 250.0;          // ns, a reset pulse during the run
  localparam real STOP      = 21500.0;        // ns
  localparam real INTEGRATE = 5.0 * PERIOD;   // ns, cap_reset low to strobe
  localparam int  DONE_EDGE = 88;             // rising edge after release that sets done
  localparam int  DECISIONS = 6;
  localparam real LSB       = 0.7953e-3;      // V, trim step of the model at tt

  // ALLOWANCE
  // The comparator offset, referred to the input through the integrator, may move the decision
  // threshold either way. It is allowed twice over, because the model's integrator gain in the
  // forced state is only estimated here, plus a twentieth of an LSB for the integration step.
  localparam real COMPARATOR_FACTOR = 2.0;
  localparam real STEP_LSB          = 0.05;

  // Icarus 13 gives $isunknown of a concatenation as 1 with every bit known, so the reduction
  // XOR is used, which is x as soon as one bit is x or z.
  function automatic bit unknown(input logic [18:0] bits);
    return (^bits) === 1'bx;
  endfunction
endpackage

module cal_case
  import cal_bench::*;
#(
    parameter int  INDEX    = 0,
    parameter real OFFSET_A = 0.0,   // V, input that nulls state A at the mid code
    parameter real OFFSET_B = 0.0,   // V, input that nulls state B at the mid code
    parameter real RESET_AT = -1.0   // ns after the first release, none if negative
) (
    input  logic clk,
    input  real  vin,
    output int   checks,
    output int   misses
);

  logic       rst_n;
  logic       comp;
  logic [5:0] trim_a, trim_b;
  logic       cal, force_a, force_b, load_off, cap_reset, strobe, done;
  real        vout;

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

  `MODEL #(
      .offset_a(OFFSET_A),
      .offset_b(OFFSET_B)
  ) model (
      .vin(vin),
      .cal(cal),
      .force_a(force_a),
      .force_b(force_b),
      .load_off(load_off),
      .cap_reset(cap_reset),
      .strobe(strobe),
      .trim_a(trim_a),
      .trim_b(trim_b),
      .vout(vout),
      .comp(comp)
  );

  // EXPECTED CODE
  // The model's offset is the input that nulls a state at the mid code. One code moves that
  // null by -lsb_a in state A and by +lsb_b in state B, because each trim feeds its own output
  // and z and zc carry the signal with opposite signs. The search ends on the highest code
  // whose trial still reads a positive residual. While cal is high the half-LSB rounding puts
  // that residual at direction * offset - (code - 32) LSB, so the code found is the one nearest
  // to 31.5 + direction * offset / LSB, held to the ends 0 and 63.
  function automatic int code_for(input real offset, input real lsb, input real direction);
    int code;
    code = $rtoi($ceil(32.0 + direction * offset / lsb)) - 1;
    if (code < 0) code = 0;
    if (code > 63) code = 63;
    return code;
  endfunction

  function automatic real allowance(input real lsb);
    real gain;
    gain = model.gmF * model.Req * model.gmS * INTEGRATE * 1e-9 / model.CAVG;
    return COMPARATOR_FACTOR * (model.comp_offset < 0.0 ? -model.comp_offset : model.comp_offset) / gain
        + STEP_LSB * lsb;
  endfunction

  task automatic judge_code(input string state, input logic [5:0] found, input real offset,
                            input real lsb, input real direction);
    int low, high;
    string result;
    low    = code_for(offset - direction * allowance(lsb), lsb, direction);
    high   = code_for(offset + direction * allowance(lsb), lsb, direction);
    result = $sformatf("offset %.3f mV, code %0d, allowed %0d to %0d", offset * 1e3, found, low, high);
    judge($sformatf("code %s", state), !unknown({13'd0, found}) && found >= low && found <= high,
          result);
    $display("case %0d: state %s %s", INDEX, state, result);
  endtask

  task automatic judge(input string name, input bit passed, input string detail);
    checks++;
    if (!passed) begin
      misses++;
      $display("miss: case %0d %s, %s", INDEX, name, detail);
    end
  endtask

  // RESET
  initial begin
    checks = 0;
    misses = 0;
    rst_n  = 1'b1;
    #2 rst_n = 1'b0;
    #(RELEASE - 2.0) rst_n = 1'b1;

    if (RESET_AT >= 0.0) begin
      #(RESET_AT) rst_n = 1'b0;
      #1;
      judge("reset values",
            {trim_a, trim_b, cal, force_a, force_b, load_off, cap_reset, strobe, done}
            === {6'd32, 6'd32, 7'b1101100},
            $sformatf("trim_a %0d trim_b %0d cal %b force_a %b force_b %b load_off %b cap_reset %b strobe %b done %b",
                      trim_a, trim_b, cal, force_a, force_b, load_off, cap_reset, strobe, done));
      #(PULSE - 1.0) rst_n = 1'b1;
    end
  end

  // SEQUENCE
  int         edges = 0;
  int         done_edge = -1;
  int         strobes_a = 0, strobes_b = 0, strobes_free = 0;
  int         sequence_faults = 0;
  int         hold_faults = 0;
  bit         holding = 1'b0;
  logic [5:0] held_a, held_b;
  string      first_sequence_fault = "";
  string      first_hold_fault = "";

  always @(posedge rst_n) begin
    edges        = 0;
    strobes_a    = 0;
    strobes_b    = 0;
    strobes_free = 0;
  end

  always @(negedge rst_n) holding = 1'b0;

  always @(posedge clk) if (rst_n) edges++;

  always @(posedge strobe) begin
    if (force_a === 1'b1 && force_b === 1'b0) strobes_a++;
    else if (force_b === 1'b1 && force_a === 1'b0) strobes_b++;
    else strobes_free++;
  end

  always @(posedge done) begin
    done_edge = edges;
    if (strobes_a != DECISIONS || strobes_b != DECISIONS || strobes_free != 0) begin
      sequence_faults++;
      if (first_sequence_fault == "")
        first_sequence_fault = $sformatf("%0d strobes in state A, %0d in state B, %0d unforced",
                                         strobes_a, strobes_b, strobes_free);
    end
    held_a  = trim_a;
    held_b  = trim_b;
    holding = 1'b1;
  end

  // Outputs change just after the rising edge, so they are sampled on the falling edge.
  always @(negedge clk) begin
    if (rst_n === 1'b1 && !holding) begin
      if (unknown({trim_a, trim_b, cal, force_a, force_b, load_off, cap_reset, strobe, done})
          || (force_a && force_b) || ((force_a || force_b) && !(cal && load_off))
          || (strobe && cap_reset)) begin
        sequence_faults++;
        if (first_sequence_fault == "")
          first_sequence_fault = $sformatf(
              "at %.0f ns cal %b force_a %b force_b %b load_off %b cap_reset %b strobe %b",
              $realtime, cal, force_a, force_b, load_off, cap_reset, strobe);
      end
    end

    if (rst_n === 1'b1 && holding) begin
      if ({trim_a, trim_b} !== {held_a, held_b}
          || {cal, force_a, force_b, load_off, cap_reset, strobe, done} !== 7'b0000001) begin
        hold_faults++;
        if (first_hold_fault == "")
          first_hold_fault = $sformatf(
              "at %.0f ns trim_a %0d trim_b %0d cal %b force_a %b force_b %b load_off %b cap_reset %b strobe %b done %b",
              $realtime, trim_a, trim_b, cal, force_a, force_b, load_off, cap_reset, strobe, done);
      end
    end
  end

  // JUDGEMENT
  initial begin
    #(STOP - 10.0);
    judge("done", done === 1'b1 && holding, "calibration never finished");
    judge("cycles", done_edge == DONE_EDGE,
          $sformatf("done on rising edge %0d after the last release, expected %0d", done_edge, DONE_EDGE));
    judge_code("A", trim_a, OFFSET_A, model.lsb_a, -1.0);
    judge_code("B", trim_b, OFFSET_B, model.lsb_b, 1.0);
    judge("sequence", sequence_faults == 0, first_sequence_fault);
    judge("hold", hold_faults == 0, first_hold_fault);
  end

endmodule

module blurt_cal_tb;
  import cal_bench::*;

  // CASES
  // Offsets sweep the trim range of about 25 mV and go beyond both ends, with state B taking
  // the sweep in reverse so that the two codes differ in every case.
  localparam int SWEEP = 33;
  localparam int CASES = SWEEP + 4;

  function automatic real sweep_mv(input int index);
    case (index)
      0: return -40.0;
      1: return -26.0;
      2: return -25.3;
      3: return -24.7;
      4: return -22.05;
      5: return -18.2;
      6: return -15.51;
      7: return -17.0 * LSB * 1e3;   // on a decision threshold
      8: return -12.9;
      9: return -9.6;
      10: return -7.02;
      11: return -4.4;
      12: return -2.33;
      13: return -1.1;
      14: return -0.41;
      15: return 0.0;
      16: return 0.37;
      17: return 0.8;
      18: return 1.95;
      19: return 3.3;
      20: return 5.0 * LSB * 1e3;   // on a decision threshold
      21: return 5.61;
      22: return 8.4;
      23: return 11.07;
      24: return 13.9;
      25: return 16.6;
      26: return 19.44;
      27: return 21.8;
      28: return 24.2;
      29: return 24.95;
      30: return 25.6;
      31: return 31.0;
      default: return 45.0;
    endcase
  endfunction

  // Reset pulses in search A, in search B, 25 ns before the edge that sets done, and in hold.
  function automatic real reset_at(input int index);
    case (index)
      0: return 2345.0;
      1: return 6120.0;
      2: return 8695.0;
      default: return 9500.0;
    endcase
  endfunction

  function automatic real offset_a(input int index);
    if (index < SWEEP) return sweep_mv(index) * 1e-3;
    return (index % 2 ? -19.9 : 7.3) * 1e-3;
  endfunction

  function automatic real offset_b(input int index);
    if (index < SWEEP) return sweep_mv(SWEEP - 1 - index) * 1e-3;
    return (index % 2 ? 3.05 : -11.6) * 1e-3;
  endfunction

  logic clk = 1'b0;
  real  vin = 0.0;

  always #(PERIOD / 2.0) clk = ~clk;

  // A 50 mV, 1.3 MHz input all through the run, which cal must keep out of the search.
  always #1 vin = 0.05 * $sin(2.0 * 3.14159265358979 * 1.3e6 * $realtime * 1e-9);

  wire [31:0] case_checks[CASES];
  wire [31:0] case_misses[CASES];

  for (genvar index = 0; index < CASES; index++) begin : cases
    cal_case #(
        .INDEX(index),
        .OFFSET_A(offset_a(index)),
        .OFFSET_B(offset_b(index)),
        .RESET_AT(index < SWEEP ? -1.0 : reset_at(index - SWEEP))
    ) bench (
        .clk(clk),
        .vin(vin),
        .checks(case_checks[index]),
        .misses(case_misses[index])
    );
  end

  // TOTALS
  initial begin
    int checks, failures;
    #(STOP);
    checks   = 0;
    failures = 0;
    for (int index = 0; index < CASES; index++) begin
      checks   += case_checks[index];
      failures += case_misses[index];
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
