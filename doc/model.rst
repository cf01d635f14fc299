BLURT real-number model
=======================

The model (model/blurt_model.sv) is a SystemVerilog description of the analog path from the
input pins to XP and the comparator, in real numbers for Icarus. It stands beside the
transistors for the records that are too long for CI, and for the self-checking bench of the
calibration logic. Every parameter is measured by block decks at the corner it is used at, on
the extracted core wherever signoff gives it, and the model bench compares the model with the
whole circuit at 200 mV peak and 10 MHz.

Equations
---------

The model integrates its state every dt (0.1 ns) and needs no clock. While CAL is high the
input is shorted, as the input switch does, and half an LSB is taken off each trim code so that
the search ends on the nearest code (r = 0.5, otherwise 0).

* gmF with its compression, with the trims and offsets as currents at z and zc:

  - i_sig = gmF·vsat_f·tanh(v/vsat_f)
  - i_z = i_sig - gmF·(offset_a + lsb_a·(trim_a - 31.5 - r)) + i_held
  - i_zc = -i_sig + gmF·(offset_b - lsb_b·(trim_b - 31.5 - r)) + i_held
  - i_held = -(offset_xp/RL)/(gmS·Req), the z current that holds XP on VREF in a forced state

* Steering. In a forced state the pedestal keeps one steering device on, so M takes that
  output's current with either sign and the other output is dumped. In normal operation each
  output owes a charge of up to q_dead while its current is negative (z climbs to the dump) and
  pays it back before its steering device conducts again. The net current p that leaves the
  crossing passes as s(p) = (p + sqrt(p² + 4·i_rest²))/2, the current of a subthreshold steering
  device that shares z with its dump.
* Req and the pole at M: τ_m·dv_m/dt = Req·(s(p_z) + s(p_zc)) - v_m, with v_m = MREF - M.
* gmS with its compression and its own offset current: i_xp = gmS·vsat_s·tanh(v_m/vsat_s) + offset_xp/RL.
* Load: CAVG·dvout/dt = i_xp - vout/RL, with RL out while LDOFF is high and vout held at 0
  while CRST is high. vout is XP - VREF.
* Comparator: comp is vout > comp_offset, latched on the rising edge of STRB.

A charge lost at each crossing costs π·q_dead·f/(gmF·A) of the ratio, so the crossing loss grows
as f/A. offset_a and offset_b follow the offset bench's sign: each is the input that nulls XP in
its forced state at mid code.

=========== =========== ===================================================================
Port        Type        Meaning
=========== =========== ===================================================================
vin         real in     PINP - PINN in volts
cal         logic in    input shorted, rounding on
force_a/b   logic in    steering forced to state A or B
load_off    logic in    RL open, CAVG integrates
cap_reset   logic in    XP held on VREF
strobe      logic in    comparator clock
trim_a/b    6-bit in    trim codes
vout        real out    XP - VREF in volts
comp        logic out   comparator decision
=========== =========== ===================================================================

Parameter sources
-----------------

The model bench (scripts/model_bench.py, command bench model in signoff/blurt.toml) runs two
block decks through the corner's header and netlist, so the drawn core is its extraction. The
core, its auxiliary block, gmS, the load and the bias run together in benches/model_blk.sp, with
ideal trim currents set where the calibration leaves XP.

============== =================================================================================
Parameter      Source
============== =================================================================================
Req, tau_m     impedance at M in the free state, at 10 kHz and from its phase at 10 MHz
RL             current of a spare load between XP = 1.6 V and 1.7 V
CAVG           admittance of the spare load at 100 kHz with LDOFF high
gmS, vsat_s,   least-squares fit of XP - VREF against MREF - M along a 200 mV sine, from a DC
offset_xp      sweep of the input in the free state
gmF, vsat_f    fit of MREF - M against the input along the same sine, with Req, i_rest and
               i_held fixed
i_rest         step of M when the bench switches both steering gates off, with M on MREF in
               both forced states
q_dead         mean of MREF - M along a 20 mV sine from the DC curve, less the mean of a 20 mV,
               10 MHz transient between 1.0 and 1.5 us, over Req and two crossings a cycle
offset_a/b,    trim currents that null XP in each forced state, against the current of a trim
lsb_a/b        DAC at mid code and its step from code 0 to 63, over gmF
comp_offset    mean of the up and down trip points of a ±6 mV ramp at 10 MHz strobes
               (benches/model_comp.sp)
============== =================================================================================

The fits take the DC curves at the 720 points that a 200 mV sine visits in equal steps of phase,
so they weigh the curve as the 200 mV figure does. The LSB and the offsets are in the model's own
gmF, so the trim current per code is the DAC's.

The crossing charge is taken at 20 mV rather than at 200 mV, so that the 200 mV figure tests
the crossing model instead of repeating a measurement at that point. At 20 mV and tt the
crossings take about a third of the mean at M, and the transient drifts by about 1% a cycle
during its first microsecond, which is why its window starts at 1 us.

Model bench
-----------

The bench then runs the model with rtl/blurt_cal.sv in Icarus (model/rho_bench.sv): reset
released at 500 ns, the model's own calibration, and a 200 mV, 10 MHz sine from 9.5 us to
11.5 us. The whole circuit runs as benches/rect_200m.sp does, in the same command, alongside the
block decks, because it needs nothing from them. Both waveforms go
through scripts/rho_dc.py over the last 10 cycles. The bench prints rho_model, rho_circuit and
rho_error, and exits non-zero when any simulation or measurement fails. The row
model_rho_200m_10M holds rho_error to 0.02 at every corner.

In the CI run of 62b1cc2 it took 206 s (ff_cold) to 332 s (tt) a corner on a loaded machine, set
by the whole circuit, with the block and comparator decks beside it.

Agreement and records
---------------------

The figures below come from the model bench's runs in the CI run of 62b1cc2, with blurt_core
extracted and every other block schematic, followed by scripts/model_records.py on those runs
(`make model-records` makes the same runs itself). The agreement row is met at every corner with
a margin of at least 0.009.

We note these points about the records.

* At 200 mV the model is within 0.011 of the whole circuit. It reads low at tt and the cold
  corners and high at ss_hot.
* Below 50 mV at 10 MHz the model's ratio falls quickly, to 0.66 (ss_hot) to 0.99 (ff_cold) at
  20 mV. The stretch bench of the whole circuit gave 0.61 (ss_hot) to 0.95 there in the CI run of
  62b1cc2, so the model is a rough record at small amplitudes. Its crossing charge is
  measured at one amplitude and frequency, and does not follow how the crossing changes with
  the slope of the signal. At 5 mV and 10 mV the offset of gmS, which shows at XP while neither
  steering device conducts, is a large share of the mean, so those ratios do not fall
  monotonically.
* The rows of the specification that the records touch are met at 200 mV and 10 MHz and at
  20 mV and 2 MHz at every corner. The stretch figure at 20 mV and 10 MHz (at least 0.95) is
  missed by the model at tt, ss_hot and ss_cold.
* At 350 mV and 10 MHz every corner falls below 0.93, from the compression of both gm stages.
  That point lies beyond the ±220 mV of the fitted DC curves, so the tanh shapes are
  extrapolated there.
* For offsets up to ±25 mV the calibration leaves at most 0.41 mV, which is half an LSB and the
  comparator's offset over the gain of the integration. Beyond the trim range it stops at code 0
  or 63 and the residual passes 1.5 mV, as expected.

Planted fault
-------------

The fault insw_short_gate (tests/faults/insw_short_gate.patch) ties the gate of the shorting
PMOS on INP to CAL instead of calb. The PMOS then conducts in normal operation and pulls INP
toward VREF, while the NMOS beside it still shorts the input during calibration. The input
switch is not among the model's blocks, so the model keeps its figure and the agreement row
must catch the slip.

`signoff run` of a configuration holding only the model bench and this fault, with
`--only faults -j 2`, caught it in 19 minutes (1157 s): the planted copy at four corners, then the
clean row. With the fault the whole circuit gives 0.994 (tt), 0.942 (ss_hot), 0.995 (ss_cold)
and 1.027 (ff_cold), all inside the 0.93 to 1.05 of the rows on rect_200m, and the error reaches
0.069 at ss_hot against 0.02. The error stays within 0.02 at the other three corners, so the
fault is judged by the project row model_agreement_ss_hot, the locked row at ss_hot alone, and
CI reruns one corner of the model bench for it instead of four.

.. include:: model_records.rst
