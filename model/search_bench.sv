// Runs the FSM's search on the model with offsets of opposite sign in the two states and logs each decision.

`timescale 1ns / 1ps

module search_bench;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp;
  logic [5:0] trim_a, trim_b;
  logic       cal, force_a, force_b, load_off, cap_reset, strobe, done;
  real        vin = 0.0;
  real        vout;
  integer     log_file;

  blurt_cal fsm (
      .clk, .rst_n, .comp, .trim_a, .trim_b, .cal, .force_a, .force_b, .load_off,
      .cap_reset, .strobe, .done
  );

  // OFFSETS
  // 10 mV in state A and -6 mV in state B, about four times the spread before calibration
  blurt_model #(.offset_a(10.0e-3), .offset_b(-6.0e-3)) model (
      .vin, .cal, .force_a, .force_b, .load_off, .cap_reset, .strobe, .trim_a, .trim_b,
      .vout, .comp
  );

  initial begin
    #25;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  // TRACE
  // XP - VREF every 10 ns, with the trial codes and the comparator's decision
  initial begin
    log_file = $fopen("search.dat", "w");
    $fdisplay(log_file, "time_ns vout_mv trim_a trim_b force_a force_b strobe comp done");
    forever begin
      #10;
      $fdisplay(log_file, "%0.1f %0.4f %0d %0d %0d %0d %0d %0d %0d", $realtime, vout * 1.0e3, trim_a,
                trim_b, force_a, force_b, strobe, comp, done);
    end
  end

  initial begin
    #2 rst_n = 1'b0;
    #1998 rst_n = 1'b1;
    @(posedge done);
    #500;
    $fclose(log_file);
    $finish;
  end

endmodule
