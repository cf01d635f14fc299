// Real-number model of the rectifier's analog path, from the input pins to XP and the comparator.

`timescale 1ns / 1ps

module blurt_model #(
    // defaults are the tt figures of the model bench at 59cae9b (params_tt.svh holds the latest)
    parameter real gmF         = 322.8e-6,  // input to z, S
    parameter real Req         = 5313.4,    // small-signal resistance at M, Ohm
    parameter real gmS         = 205.3e-6,  // MREF - M to XP, S
    parameter real RL          = 3232.8,    // Ohm
    parameter real CAVG        = 10.07e-12, // F
    parameter real tau_m       = 0.837e-9,  // pole at M, s
    parameter real vsat_f      = 0.4215,    // input level where gmF compresses, V
    parameter real vsat_s      = 0.6932,    // MREF - M level where gmS compresses, V
    parameter real i_rest      = 1.88e-9,   // steering rest current, A
    parameter real q_dead      = 56.1e-15,  // charge lost at each crossing into conduction, C
    parameter real offset_a    = -2.362e-3, // input that nulls XP in state A at mid code, V
    parameter real offset_b    = 2.361e-3,  // input that nulls XP in state B at mid code, V
    parameter real offset_xp   = 2.159e-3,  // XP - VREF from gmS's own offset current, V
    parameter real lsb_a       = 0.7966e-3, // trim A step, input-referred, V
    parameter real lsb_b       = 0.7966e-3, // trim B step, input-referred, V
    parameter real comp_offset = 1.281e-3,  // comparator trip above VREF, V
    parameter real dt          = 0.1e-9     // integration step, s
) (
    input  real        vin,        // PINP - PINN, V
    input  logic       cal,
    input  logic       force_a,
    input  logic       force_b,
    input  logic       load_off,
    input  logic       cap_reset,
    input  logic       strobe,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    output real        vout,       // XP - VREF, V
    output logic       comp
);

  localparam real MID_CODE = 31.5;
  localparam real I_OFF = offset_xp / RL;           // gmS offset current at XP
  localparam real I_HELD = -I_OFF / (gmS * Req);    // z current that holds XP on VREF when forced

  real v_gm;         // gmF input after the input switches
  real i_sig;        // signal current of z; zc carries its negative
  real i_z, i_zc;    // net currents that z and zc sink, trims and offsets included
  real q_z, q_zc;    // charge still owed before each steering device conducts
  real p_z, p_zc;    // currents that leave the crossing, positive toward M
  real i_m;          // current drawn from M through the steering devices
  real v_m;          // MREF - M
  real i_xp;         // gmS output current into XP
  real round_code;   // half an LSB drawn during calibration

  initial begin
    vout = 0.0;
    comp = 1'b0;
    v_m  = 0.0;
    q_z  = 0.0;
    q_zc = q_dead;
  end

  // Subthreshold steering and dump devices share z, so their currents multiply to i_rest^2
  // and the steering device passes a soft positive part of the net current.
  function automatic real steer(input real current);
    return 0.5 * (current + $sqrt(current * current + 4.0 * i_rest * i_rest));
  endfunction

  // Charge that the crossing owes: a falling current fills it (z rises to the dump), a
  // rising current must pay it back before its steering device conducts again.
  task automatic cross_over(input real current, inout real owed, output real passed);
    if (current >= 0.0) begin
      if (owed > current * dt) begin
        owed   = owed - current * dt;
        passed = 0.0;
      end else begin
        passed = current - owed / dt;
        owed   = 0.0;
      end
    end else begin
      owed   = (owed - current * dt > q_dead) ? q_dead : owed - current * dt;
      passed = current;
    end
  endtask

  always begin
    #(dt * 1.0e9);

    if ((^{cal, force_a, force_b, load_off, cap_reset, trim_a, trim_b}) !== 1'bx) begin

      // GMF
      v_gm       = cal ? 0.0 : vin;
      i_sig      = gmF * vsat_f * $tanh(v_gm / vsat_f);
      round_code = cal ? 0.5 : 0.0;
      i_z        = i_sig - gmF * (offset_a + lsb_a * ($itor(trim_a) - MID_CODE - round_code)) + I_HELD;
      i_zc       = -i_sig + gmF * (offset_b - lsb_b * ($itor(trim_b) - MID_CODE - round_code)) + I_HELD;

      // STEERING
      // A forced state holds its steering device in conduction with the pedestal, which
      // MREF's replica also carries, and dumps the other output.
      if (force_a) begin
        i_m  = i_z;
        q_z  = 0.0;
        q_zc = q_dead;
      end else if (force_b) begin
        i_m  = i_zc;
        q_z  = q_dead;
        q_zc = 0.0;
      end else begin
        cross_over(i_z, q_z, p_z);
        cross_over(i_zc, q_zc, p_zc);
        i_m = steer(p_z) + steer(p_zc);
      end

      // REQ AND THE POLE AT M
      v_m = v_m + (Req * i_m - v_m) * (1.0 - $exp(-dt / tau_m));

      // GMS AND THE LOAD
      i_xp = gmS * vsat_s * $tanh(v_m / vsat_s) + I_OFF;
      if (cap_reset) vout = 0.0;
      else vout = vout + dt / CAVG * (i_xp - (load_off ? 0.0 : vout / RL));
    end
  end

  // COMPARATOR
  always @(posedge strobe) comp <= (vout > comp_offset);

endmodule
