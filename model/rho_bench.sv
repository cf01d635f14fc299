// Calibrates the model with the FSM, drives it with a sine and writes the waveform for rho_dc.py.

`timescale 1ns / 1ps

module rho_bench;

  localparam real VREF = 1.65;
  localparam real STEP_NS = 0.1;

  real    amplitude;     // peak of PINP - PINN, V
  real    frequency;     // Hz
  real    t_signal_ns;   // sine start, after the calibration
  integer cycles;        // whole input cycles from the start to the end of the run
  integer points;        // samples written a cycle
  string  out_path;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp;
  logic [5:0] trim_a, trim_b;
  logic       cal, force_a, force_b, load_off, cap_reset, strobe, done;
  real        vin = 0.0;
  real        vout;

  blurt_cal fsm (
      .clk, .rst_n, .comp, .trim_a, .trim_b, .cal, .force_a, .force_b, .load_off,
      .cap_reset, .strobe, .done
  );

`ifdef BLURT_MODEL_PARAMS
  blurt_model `BLURT_MODEL_PARAMS model (
`else
  blurt_model model (
`endif
      .vin, .cal, .force_a, .force_b, .load_off, .cap_reset, .strobe, .trim_a, .trim_b,
      .vout, .comp
  );

  // CLOCK
  // 10 MHz with its first rising edge at 25 ns, as in the whole-circuit rig
  initial begin
    #25;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  // SINE
  always begin
    #(STEP_NS);
    if ($realtime >= t_signal_ns)
      vin = amplitude * $sin(2.0 * 3.141592653589793 * frequency * ($realtime - t_signal_ns) * 1.0e-9);
  end

  // The calibration must end before the sine starts.
  initial begin
    #1;
    #(t_signal_ns - 1.0);
    if (done !== 1'b1) begin
      $display("error: the calibration had not finished at %0.1f ns", $realtime);
      $finish;
    end
  end

  initial begin
    integer file;
    real    t_stop_ns, t_write_ns, period_ns;

    if (!$value$plusargs("amp=%f", amplitude)) amplitude = 0.2;
    if (!$value$plusargs("freq=%f", frequency)) frequency = 10.0e6;
    if (!$value$plusargs("tsig=%f", t_signal_ns)) t_signal_ns = 9500.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 20;
    if (!$value$plusargs("points=%d", points)) points = 500;
    if (!$value$plusargs("out=%s", out_path)) out_path = "model_rho.dat";
    period_ns = 1.0e9 / frequency;
    t_stop_ns = t_signal_ns + cycles * period_ns;

    // RESET
    // asserted at 2 ns and released at 500 ns, as in the rig
    #2 rst_n = 1'b0;
    #498 rst_n = 1'b1;

    wait (done === 1'b1);
    $display("cal_done_ns = %0.1f", $realtime);
    $display("trim_a = %0d", trim_a);
    $display("trim_b = %0d", trim_b);
    if (!$test$plusargs("cal_only")) begin

      // WAVEFORM
      file = $fopen(out_path, "w");
      $fwrite(file, "time v(pinp) v(pinn) v(voutp) v(vref)\n");
      #(t_signal_ns - $realtime);
      for (t_write_ns = t_signal_ns; t_write_ns <= t_stop_ns + 1.0e-3; t_write_ns = t_write_ns + period_ns / points) begin
        #(t_write_ns - $realtime);
        $fwrite(file, "%.6e %.9e %.9e %.9e %.9e\n", $realtime * 1.0e-9, VREF + vin / 2.0,
                VREF - vin / 2.0, VREF + vout, VREF);
      end
      $fclose(file);
    end
    $finish;
  end

endmodule
