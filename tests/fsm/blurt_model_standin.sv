`timescale 1ns / 1ps

module blurt_model_standin #(
    parameter real gmF         = 400e-6,
    parameter real Req         = 3.75e3,
    parameter real gmS         = 210e-6,
    parameter real RL          = 3.18e3,
    parameter real CAVG        = 10e-12,
    parameter real tau_m       = 2e-9,
    parameter real vsat_f      = 0.15,
    parameter real i_rest      = 19e-9,
    parameter real q_dead      = 0.0,
    parameter real offset_a    = 0.0,
    parameter real offset_b    = 0.0,
    parameter real lsb_a       = 0.7953e-3,
    parameter real lsb_b       = 0.7953e-3,
    parameter real comp_offset = 1.2e-3,
    parameter real dt          = 0.1e-9
) (
    input  real        vin,
    input  logic       cal,
    input  logic       force_a,
    input  logic       force_b,
    input  logic       load_off,
    input  logic       cap_reset,
    input  logic       strobe,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    output real        vout,
    output logic       comp
);

  real input_a, input_b, current;

  initial vout = 0.0;

  // INTEGRATION
  // While cal is high the half-LSB rounding moves each null from code 31.5 to code 32.
  always #(dt * 1e9) begin
    input_a = (cal ? 0.0 : vin) - offset_a - (trim_a - (cal ? 32.0 : 31.5)) * lsb_a;
    input_b = (cal ? 0.0 : -vin) + offset_b - (trim_b - (cal ? 32.0 : 31.5)) * lsb_b;
    if (force_a) current = gmF * Req * gmS * input_a;
    else if (force_b) current = gmF * Req * gmS * input_b;
    else current = gmF * Req * gmS * (input_a > input_b ? input_a : input_b);

    if (cap_reset === 1'b1) vout = 0.0;
    else if (load_off === 1'b1) vout = vout + current * dt / CAVG;
    else vout = vout + (current - vout / RL) * dt / CAVG;
  end

  // COMPARATOR
  always @(posedge strobe) comp <= (vout > comp_offset);

endmodule
