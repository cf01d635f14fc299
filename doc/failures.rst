Design failures
===============

Each failure met while building the first working rectifier, with its cause and fix. Figures
are from the schematic at tt unless a corner is named. The attempts at rows that are still
missed are recorded at the end.

Core and gmS
------------

- **Folds out of balance.** With an ideal bench bias the PMOS folds came out 2 uA strong and
  both outputs dumped at rest, a dead band of 40 mV. A balance sink of a fifth of a unit was
  added. With the real bias, whose units run at 0.415 V like the folds, the same sinks left
  both outputs sinking 1.7 uA. Cause: the stand-in bias ran its reference diodes at 0.9 V.
  Fix: balance sinks removed, and every mirror judged on the real bias since.
- **Narrow replica sink.** The 0.5 um sink that returns the follower-gate current from MREF
  came out about 20% weak, an error of 2.8 mV between M and MREF that the trims had to carry
  and that left both outputs sinking 0.5 uA at rest. Fix: 1u/4u.
- **Pedestal ratio.** The 1 uA pedestal (0.4u/2u) against its 0.5 uA replica (0.4u/4u) was not
  an exact ratio. After the search it left an offset in normal operation that looked like a
  dead band of 0.59 mV. Fix: the pedestal is two devices of the replica's own size, now 2u/20u
  for matching.
- **Replica at an odd scale.** The MREF replica's standing source of 3.5 units used 8 um
  fingers against 16 um in the main source. Fix: 8 units in the main source and 4 in the
  replica, with equal fingers.
- **gmS tail in triode.** The gmS NMOS pair at 10u/2u put its common source at 0.30 V, below
  the tail's saturation, and shifted XP by 8.6 mV at rest. Fix: a 16u/2u pair, with the common
  source at 0.40 V.
- **Overlap floor.** The steering replica ran both devices of each output at 76 nA at rest,
  which put M 0.85 mV below MREF with no input and raised rho at 20 mV by about 5%. Fix: the
  replica devices are four times the steering devices, 19 nA at rest, a floor of 0.3 mV. The
  dead band with the steering free is 0.20 mV.
- **Idle output collapse.** Found at review: in state A the idle output had only a 1 uA push,
  so an error of more than 1 uA sinking on it would pull its fold out of saturation and move
  the other output's null. Fix: a full unit of push. core_blk prints the shift of the state-A
  null with trim B at both ends of its range (-4.7 nA, 0.02 LSB).
- **Search truncation.** Found at review: the search ends on the highest code that still reads
  too low, so it leaves up to one LSB of one sign. Fix: half an LSB drawn from the forced
  output's trim node while CAL is high, so the search rounds.
- **Reset switch charge.** The 40 um CRST switch released charge on CAVG as it opened, which
  biased every decision. Together with the truncation the found codes sat one LSB from the
  null (residual 0.79 mV). Fix: a 6u/0.6u switch (about 1 kOhm) and the rounding above.

- **Slow drift after the signal starts.** In the amplitude sweep at 5 and 10 mV the output
  mean still rose by about 0.1 mV over the measuring window (4.8 to 5.6 mV over 1.6 us at
  10 mV and 10 MHz), so the script refused the window as unsettled. The first suspect was the
  steering gate node vgn, but a 5 pF capacitor on vgn left the drift as it was. Cause: the
  10 pF decoupling capacitors on VBN and VBP (noise attempt 2 below) gave the rails a time
  constant near a microsecond, and the signal disturbs the rails through the mirrors' gate
  capacitance. Fix: the capacitors were taken out; the run then settles within 1 us.

Core redesign for the corners
-----------------------------

- **M too high at the hot corners.** The first whole circuit rested M at 1.82 V at ss, 3.0 V,
  105 C, because Req's diode ran at about ten times the bias unit's current density. gmS's PMOS
  tail was left with 0.12 V, XP rested 62 mV below VREF and both searches ended on code 0
  (cal at ss_hot). Fix: Req near the input pairs' current density and a PMOS-input folded gmS.
  M now rests at 1.04 to 1.18 V, the smallest margin beyond saturation of the devices on M is
  141 mV at ss_hot (core_blk), and the searches end on codes 31 and 31 there (cal at ss_hot,
  nominal matching).
- **Tenfold mirrors from the bias core.** The folded core's 100 uA sources mirrored VBN and VBP
  at ten times the unit, so the beta multiplier's noise and the mismatch of its two reference
  devices reached z multiplied. Fix: degenerated sources that mirror local diodes through RC
  low-passes (LPG, VBF, LPU), and a gmS chain of its own.
- **Reference filters disturbed by the pedestals.** Switching the pedestal sources off let their
  drains collapse to a rail, and the charge kicked VBN and VBP, which the filtered references
  then took several microseconds to forget. Fix: the pedestal sources stay on and are steered
  into a dump node held near z's level.
- **Slow sink gate filter.** VBF, filtered through a 0.5u/20u pass device and a 60u x 60u cmim,
  moved with the swing of z through the sinks' drain capacitance and settled over several
  microseconds after a change of amplitude. Fix: a 0.5u/1u pass device and 100u x 100u of NMOS
  gate capacitance, about 1.5 us.
- **Resistive VBF capacitor.** The .noise contributions at ss_hot (schematic core) put the
  largest single term in that capacitor, 10.6 nV/rtHz of the 34.1 nV/rtHz at the output. At
  100 um of length the channel's own resistance left the capacitor resistive at 1 MHz, so VBF
  carried its thermal noise to every sink. Fix: the same area as 50 fingers of 20u/10u, about
  37 pF as before. The noise at ss_hot fell from 29.6 to 28.2 nV/rtHz (noise bench, extracted
  core), and the settling times (16.7 to 84.1 us), the core_blk rows and rho at 200 mV (1.012
  at tt, 1.003 at ss_hot) are as before.
- **Filter start-up.** The filtered references take about 56 us at tt to settle after the
  supply ramp (settle bench). This is not a fault of the circuit, but it sets the least time from
  power-up to reset release at 100 us, which the datasheet states.
- **Forced-state step of z.** At ss_hot the free state kept 354 nA in each steering device
  after both nulls (core_blk), against 19 nA by design. Cause: in a forced state the steering
  device carries the 2 uA pedestal, which put z 0.08 V below its free level, where the output
  sink had only 0.04 V beyond saturation and about 14 uS of output conductance. The null then
  held a trim current that was wrong by that step times the conductance. Widening the dump
  gate follower to lift z by 0.16 V gave 123 nA at ss_hot but left the idle device conducting
  2.2 uA at the 200 mV peak at ss_cold, because the step between M and z rises with
  temperature. Fix: the forced steering gate takes VGNA, one gate drop at the pedestal's
  density above a copy of z's free level. The rest current is now 4 to 20 nA over the corners.

- **Sinks out of saturation at the peak.** Found at the review of the redesign: at ss_hot z
  fell to 0.37 V at the 200 mV peak, the 200u/10u sinks lost 9% of the signal and rho at
  200 mV was 0.91 (rect_200m at ss_hot). Fix: sinks, NMOS tail and their diode at 400u/5u,
  rho 0.979 at ss_hot. The sinks keep 24 mV beyond saturation there, and noise rose from 27.3 to
  29.3 nV/rtHz at ss_hot. Doubling the steering devices gave 20 mV more and was not kept.
- **gmS out of saturation with fast passives.** Found at the review of the redesign: at ss,
  3.0 V, 105 C with fast rppd the bias current is largest and every degenerated drop in gmS
  grows with it. The output diode's sink xud was 149 mV below saturation, the idle fold
  cascode 25 mV, and XP rested 18 mV below VREF after the nulls (core_blk, schematic). Fix:
  every gmS group at a lower current density and the cascode gate one wider diode lower, so
  that every device keeps at least 111 mV there. The wider folds and sources first raised the
  noise at ss_hot from 29.8 to 30.3 nV/rtHz (noise, schematic), because they pass more of their
  degeneration's and their gates' noise and the lower fold diode turned its filter's pass
  device harder on. A 20 um pass device on the fold gate and a 5 um one on the tail gate gave
  29.7 nV/rtHz (29.5 on the extracted core). Folds at 7.5 times their diode in place of nine,
  tried for less current, let the pair cut a fold cascode off at the 200 mV peak at the
  cold corners and were not kept.
- **VGNA pulled down at the state change.** The offset bench showed state A off by 9 mV at tt
  right after the change from state B. The idle steering gate, switched from VSS onto VGNA,
  shared its charge with a node fed by 0.6 uA and pulled it to 0.38 V for about half a
  microsecond. Fix: 20u x 20u of NMOS gate capacitance on VGNA.
- **Search window against the XP offset.** With a 2 uA pedestal one of the 20 mismatch samples
  at tt ended with both codes at 63. The steering device turns off once the error current passes
  the pedestal, M then sits only 10 mV above MREF, and that sample's XP offset current (about
  2 uA, read from the integration slope) nearly cancelled the gmS output, so the comparator read
  "too low" at every decision. Fix: a 4 uA pedestal; the same sample then ends on codes 35 and 37
  with residuals of 0.45 and 0.29 mV.
- **Req at the pairs' density.** A trial of xr2 and xr1 at twice the width and half the current
  (the NMOS pair's density) put M at 0.84 V, G1·G2 at 0.18 at ss_hot and the curvature at -4 to
  -12%. It was not kept, and G1 still moves by about 7% over the corners (L2, open).

Benches and tools
-----------------

- **DC sweeps after a calibration.** The offset bench first ran its sweeps as .dc analyses
  after the calibration transient. ngspice then stopped with "This VVP simulation has already
  run and can not be reused": d_cosim's Icarus process cannot start a second analysis. Fix:
  the sweeps are slow ramps up and down in the same transient, with the state and code lines
  taken from bench sources after the calibration, and the two crossings of each ramp averaged
  to cancel the lag of RL and CAVG.
- **Run time.** The first rect_200m took 4 min 22 s because a transient step of 0.2 ns also
  capped the time step. Fix: a 2 ns step (the clock edges still set break points) and a clock
  that stops after 115 cycles, about 2.3 min. The quieter shifters and comparator later
  brought it to 193 s; with ngspice's default reltol of 1e-3 in place of 1e-4 it takes 124 s,
  and rho moves by 0.05% (0.9799 to 0.9804). At 1e-3 the operating point then failed
  ('timestep too small') in 18 of 20 mismatch samples of the offset bench; the cause was the
  second up shifter (below), and with the first one all 20 samples converge at 1e-3. A first
  attempt to solve an explicit operating point at 1e-4 before the transient stopped every
  whole-circuit deck, because d_cosim's Icarus process cannot run a second analysis.
- **Trim bench at the cold corners.** At ss_cold (and at ff_cold) the operating point of the
  DC sweeps failed at every code, and each failure cost about 20 s of gmin and source
  stepping, so the bench ran for more than 20 minutes. Fix: the deck stops at the first sweep
  that leaves an empty plot, and at an operating point that fails, so the row fails at once.
  The convergence itself belongs to the corners.
- **Control-language scoping.** {vdd} inside .control is not a parameter, a vector from an
  earlier analysis is not visible after the next one, and "$unit.na" reads as a variable
  named unit.na. Fix: .csparam, values carried in set variables, and {$unit}.na.
- **Reset from time zero.** Icarus sees no edge on a reset that is low from time zero, so the
  FSM outputs stayed undriven until the first clock edge. Fix: reset is asserted at 2 ns.

- **Offset crossings in the wrong direction.** The offset bench took the first zero crossing of
  each ramp, and at ff_cold the output was still settling through zero from the previous phase
  when the ramp started (state A read -4.8 mV). Fix: each crossing is taken in its own
  direction; the output falls with the input in state A and rises in state B.
- **Device probes on the drawn core.** Once blurt_core was judged on its extraction, every
  @n.xcore probe of core_blk failed, because the extracted netlist is flat and its devices are
  renumbered. Fix: the steering currents are read as the step of M when the bench turns a
  steering device off, and the saturation voltages of Req's source and of the sinks come from
  their schematic diodes in blurt_coreaux (xlud, xln), which match them in size and current.

- **Trim bench time at the cold corners.** In CI the trim bench did not finish within 30
  minutes at ss_cold and ff_cold. Every code's sweep starts from a fresh operating point, and
  at the cold corners each one needs gmin stepping. A nested sweep of the code, and an input
  servo that let one DC sweep of the code follow the null, both still needed gmin stepping at
  every code, and the servo at a gain of 1e6 found no operating point. The larger cause was
  found later (next item).
- **Matrix fill-in at the cold corners.** rect_200m took 781 s at ff_cold against 180 s at tt
  with the same number of time points and Newton iterations. ngspice's rusage showed 43,538
  fill-in entries at ff_cold against 7,433 at tt, and 530 s of the run in the factorisation:
  the sparse solver chose its pivot order during the gmin steps of the operating point, and
  kept it. Fix: a 1 TOhm shunt at every node (option rshunt, 1 pA/V), which keeps the
  diagonal in reach of the ordering. ff_cold then took 197 s with 4,680 fill-in entries, and
  at tt the calibration time was unchanged and the supply current moved by 0.003%.
- **Trim sweeps from code to code.** Continuing the trim sweeps from one code to the next did
  not help further, because the bit lines' level shifters are latches. A DC sweep that moves
  a bit through mid-rail has no continuous solution, and a nested sweep with the bits moving
  by eighths of a code stopped where gmin and source stepping both failed. A transient that
  stepped the code every 500 ns did not settle to a microvolt within the hold (5 uV at tt and
  80 uV at ss_cold between 70% and 95% of the hold) and stopped on a time step too small. The
  bench keeps its sweep of each code.
- **Trim bench out of memory.** In the CI run of 64a113c the kernel ended the trim bench at
  ss_hot after its 128th sweep, with 6.2 GB resident, while another simulation shared the
  machine. The deck kept the plot of every sweep. Fix: each sweep's plot is destroyed once its
  crossing is read; a rerun at ss_hot then held 62 MB.
- **Settling bench at ff_cold.** The 1 us supply ramp stopped the solver on vdd at 0.77 us
  ('timestep too small'). A 10 us ramp, a 1 nF decoupling capacitor, a 1e12 Ohm shunt and a
  linear capacitor on VGNA did not help, and neither did gmin or abstol; reltol 1e-4 did, and
  ff_cold then settles in 29.8 us (extracted core).
- **CI time.** The clean-clone run of 5ce2ea1 took 40 minutes against 30: 31 for the rows of
  blurt.toml and 8.4 for its planted faults, because the fault on the input switch reran the
  model bench (a whole-circuit run each) at four corners after the rows. rusage of rect_200m at
  tt (that run's deck, rerun alone) showed 128 of 169 s in device evaluation over 14,918 time points, about 125 a clock cycle
  during the search: some 60 at the FSM's output edges, 20 more at the clock's own corners where
  no analog node moved, and the rest at the 2 ns cap. Fixes: reset released at 0.5 us instead of
  2 us; the clock given to the FSM as a digital clock (design notes); a 10 ns cap for the 2 MHz
  sine of rect_20m; one deck for cal and offset, so that the nominal residuals come from the
  cal runs; five points a code in the trim bench where there were thirteen, and its two DACs
  swept side by side (scripts/trim_bench.py); the model bench's
  circuit run alongside its block decks; and the fault judged by the model row at ss_hot alone.
  In `signoff sim` runs at tt outside CI (extracted core), rect_200m then took 10,086 time
  points and read rho 1.011854 (1.011762 in the CI run of 5ce2ea1),
  rect_20m read 1.076229 (1.076270), the cal run gave the same codes and residuals within
  1 uV, and the trim bench the same step and range within 0.01 uV. The clean-clone run of
  62b1cc2, with the gmS, VBF and trim DAC changes of the same day, then took 1647 s (27
  minutes): 1476 s for the rows of blurt.toml, in which the trim bench is the largest share, and
  158 s for the faults. The runs of f26ca11 and a8026de took 1598 s and 1521 s.
- **Power-up decks.** With reltol 1e-4 the solver stopped on VREF part-way up the ramp
  ('timestep too small') at every corner, and tighter abstol and vntol did not help.
  reltol 1e-5 carries it through. The first powerup deck also read zero bias current at tt,
  because alterparam and reset drop the save list, so the device current was no longer
  recorded. Fix: reltol 1e-5 in the power-up decks, and a save after each reset.
- **Whole-circuit power-up time.** rect_powerup holds reset for 100 us, and with the 2 ns step
  cap of the rect decks it took 13.2 min at tt. Fix: a 10 ns cap and a breakpoint every 4 ns
  from 0.2 us before reset release, about 7 min, with rho 1.0131 against 1.0136 at tt. The first
  guide put a breakpoint on tstop, which repeated the last time point, and rho_dc.py rejected
  the log. A 25 ns cap stopped the solver on the ramp at tt ('timestep too small'). The
  clean-clone CI run of 9b4dec3 then took 2475 s, against 1647 s for 62b1cc2, because the
  power-up rows came last among the rows and rect_powerup (473 s) started at 1751 s, after the
  trim bench. Fix: the power-up rows and ref_settle come first among the project's rows. The
  clean-clone run of f56186a then took 2212 s, with the same figures, which is still above the
  30 minutes aimed at, and the CI time is listed (ci_wall_time).

Bias, trim DAC and the small blocks
-----------------------------------

- **Bias current.** Rb segments of 22 um gave 13.4 uA. Fix: 26.6 um, and six segments for the
  cascode rail resistors, giving 10.0 uA with the unit sinks at 0.415 V.
- **Start-up current.** The start-up pull-up with its gate on VSS drew 1.1 uA in operation.
  Fix: gate on VBNC, about 0.3 uA.
- **Bias off after a power-up from zero.** At ss_cold the analog top did not start when VDD,
  VDDD and VREF rose together from zero with no initial condition. In the powerup bench the bias
  unit carried 0.5 to 2.4 nA 20 us after each of its four ramps, rect_powerup found 4.3 uA of
  supply current before reset release and gave no ratio, and the settle bench as it is now read
  110.8 us (`signoff sim` at ss_cold, extracted core). tt, ss_hot and ff_cold started. Cause:
  VBNC is made from the core's own current, so as that current collapsed the cascodes starved
  the diode xmn1 and VBN was left high with no current. The start-up read VBN with an uncascoded
  sink, which at that level outran the weak pull-up, so the sense node stayed low and VBP and
  VBPC were never pulled down. No bench powered the analog top up from zero. The startup bench
  runs the bias alone, which starts at every corner, and the settle bench then ramped VDD alone
  with VREF and the lines static. Fix: the sense sink has a cascode on VBNC like xmn1, so it
  reads the unit current whatever VBN is. The top then settles 3.65 to 6.35 us after the ramp
  and rect_powerup reads 1.0066 at ss_cold. The bias alone starts in 1.40 to 1.94 us, against
  1.39 to 1.92 us before. The settle bench now powers the analog top up from zero as well. In
  the CI run of 9b4dec3 every figure at nominal matching held, but the 20 offset samples moved
  (residuals -0.83 to +0.91 mV in state A and -0.80 to +0.52 mV in state B, sigma 3.53 and 3.77
  mV before calibration, against -0.70 to +0.49, -0.64 to +0.46, 4.22 and 3.35 in the CI run of
  62b1cc2). The start-up is off in operation, so this is most likely the mismatch draws, if the
  kit takes them in netlist order from one seeded sequence, because the bias comes first in
  blurt_afe and now has two more devices. We did not check this further.
- **Trim LSB over corners.** A 0.8 um NMOS replica had 6% (27 C) to 17% (-40 C) more gm per
  current than the core's devices, and the LSB spread by 4%. Fix: a one-fifth PMOS replica of
  the PMOS input pair, 0.796 to 0.805 mV over the corners in the block bench.
- **Trim compliance.** Sink units of 1u/10u moved the code-0 current by -1.1% and +0.8% over
  TRIM from 0.3 to 0.6 V. Fix: 2u/20u units and wider switches for the upper bits.
- **Comparator memory.** The SR latch loaded the StrongARM outputs by its state, which held
  OUT beyond 1 mV of input and then moved the trip point by 0.2 mV. Fix: two inverters on
  each side before a NAND latch.
- **Trim DAC settling.** Found at review: each NMOS bit sink dropped into triode when switched
  off, and its gate charge moved the 11 pF reference node (time constant about 0.4 us), so a
  code step settled by up to 6 LSB and not within 700 ns. Fix: always-on cascoded PMOS bit
  sources steered between TRIM and VSS, the fixed 31.5 LSB as an NMOS sink, and every PMOS
  cascode built of identical 0.375 um fingers (single-finger cascodes drifted the bit weights
  by 0.025%). The DAC then took 36.8 uA at tt.
- **Trim LSB after the core redesign.** The replica still modelled the first core's pairs
  (8u/1u NMOS, 32u/1u PMOS), and against the new core's gmF of 324 uS the LSB came out at
  0.726 mV at tt (trim bench, first 31 codes). A first draft with 75 uA of replica tails drew
  99 uA a DAC, which put the whole circuit at 1252 uA at its operating point (trim bench, tt),
  above 4 mW at 3.3 V.
  Fix: a smaller replica of both pairs (design notes), 53 uA a DAC and 1096 uA in all.
- **Replica tail drift.** An uncascoded NMOS replica tail ran 0.7% to 2.4% above its count of
  bias units over the corners, while the core's NMOS tail holds 0.993 of ten units. The LSB
  spread by 0.5% (trimdac). Cause: the tail's drain sits about 0.2 V above the unit diode's.
  Fix: whole units under unit cascodes on VBNC.
- **Narrow replica fingers.** For a one-eighth NMOS replica, single 4 um fingers at the core's
  density were compared with the core's 8 um finger at the pair's levels. gm per current moved
  by -0.54% at ss_hot and +0.14% at the cold corners. Fix: 6.4 um fingers, within 0.16%.
- **Steering switches at the new trim level.** TRIMZ now rests at 1.61 to 1.77 V. At ss_cold
  (3.0 V) the NMOS steering switches could not pass that level, and the upper codes lost their
  current (range 21.2 mV on the positive side, trimdac). Fix: PMOS switches.
- **Fixed sink offset.** At 1.64 V the uncascoded fixed sink ran 0.25 LSB above 31.5 LSB, so
  the range was 0.4 mV larger on one side. Fix: a cascode on VBNC at the reference's density.
- **Settling bench operating point.** With the PMOS switches, trimdac_step lost its DC
  operating point at ss_cold (gmin and source stepping failed in the bias). Fix: a nodeset on
  VBN and VBP.
- **Level shifter beyond the rails.** The input edge coupled through the gates of the 24 um
  pull-downs into the weakly held or floating internal nodes, which reached 3.45 V and
  -0.43 V at tt. Fix: pull-down gates tied to VDDD with their sources switched by VDDD
  buffers, small first inverters so the wide drivers see slow edges, and weak PMOS in the
  drivers so each side takes over before the other lets go. The nodes then stayed within
  40 mV of the rails at tt and ff_cold (shift_blk). That shifter, however, left the whole
  circuit without an operating point at ss_cold and in most mismatch samples at tt (gmin and
  source stepping failed), and the first shifter did not. The first shifter is back in the
  design, with its overshoot open.
- **Comparator beyond the rails.** The sub-ns clock edge pushed the StrongARM's p and q nodes
  0.4 V above VDD, and a latch stack node floated to -0.4 V. Fix: the clock reaches the gates
  through an rppd RC of about 0.7 ns, smaller reset devices, a reordered latch stack with a
  smaller feedback device, and 15 to 24 fF MIM capacitors on the internal nodes. The
  comparator still reaches 88 mV above VDD (oa, ob) and -0.13 V (latch stack) at tt, listed
  as open; its current rose to 8.6 uA at 10 MHz (comp_blk).
- **Trim DAC noise at the end codes.** At code 63 the noise at ss_hot was 31.5 nV/rtHz
  against 30. Cause: the dp diode and the device that feeds it set the gate of every bit
  source, so at code 63 their current noise reaches TRIM at 63/8 of its own size, and the
  replica, divider and bias rail noise on db reach it through the net 31.5 LSB. Fix: the fixed
  sink and xmcv take db through a 0.5u/20u NMOS pass device and the sources take dp through a
  0.5u/5u PMOS pass device, which form low-passes with their gate area. At 20 um the PMOS pass
  device dropped 9 uV of the sources' gate leakage and raised their current by 0.016%, so it
  was shortened to 5 um (28.41 against 28.16 nV/rtHz at code 63).
- **Input switch resistance.** A PMOS four times the NMOS width gave 76 to 88 Ohm falling with
  the input. Fix: 36u NMOS with 120u PMOS, 97 to 99 Ohm.

Attempts at rows
----------------

offset_residual_a and offset_residual_b (within 1.5 mV over 20 samples), now met:

1. First whole circuit: 2 of the 20 samples at tt railed both codes, with a pre-calibration
   spread of 8.3 mV sigma in state A and 5.5 mV in state B (offset bench, schematic).
2. Core redesign with local, filtered mirror references: 19 of 20 samples within -0.78 to
   +0.80 mV, one with both codes at 63 (the search window of the pedestal, above).
3. 4 uA pedestal: all 20 samples within -0.68 to +0.72 mV (A) and -0.56 to +0.69 mV (B), and
   the spread before calibration is 4.2 mV sigma (A) and 3.5 mV (B) (offset bench, 20 samples
   at tt, extracted core).

noise_1M (at most 30 nV/rtHz at ss_hot), now met:

1. First cut, 75.8 nV/rtHz at ss_hot (58.5 at tt), noise bench. A breakdown of the .noise
   contributions at tt put 69% in the beta multiplier: its noise on VBN and VBP reaches the
   input through every 100 uA mirror of the folded core, at about 3.4 times the rail noise.
2. About 10 pF of gate on each bias rail: 61.8 nV/rtHz at ss_hot. 40 pF gave 36.7 nV/rtHz at
   tt in a scratch run but slowed the bias start-up to 9.7 us, against 10 us. A capacitor on
   MREF did not help, because the MREF replica's rail noise cancels that of Req at the gmS
   input. The 10 pF rail capacitors were then taken out again: they made the rails settle
   with about a microsecond after the signal disturbed them, and the output mean drifted by
   0.8 mV over 1.6 us at 10 mV and 10 MHz.
3. Core redesign with degenerated sources mirroring local diodes through RC filters: 27.3
   nV/rtHz at ss_hot. The wider sinks and the new trim DAC then brought it to 29.3 nV/rtHz
   (noise bench at the mid code, extracted core). At the end codes the review of the redesign
   found up to 30.35 nV/rtHz with the earlier DAC.
4. End codes with the rebuilt DAC, each at the input that nulls it: 31.53 nV/rtHz at code 63
   and 29.23 at code 0 (ss_hot, extracted core). Low-passes on the DAC's reference gates (next
   section) give 28.41 at code 63 and 27.72 at the mid code (noise bench, ss_hot).

ref_settle (filters settled within 100 us of the supply ramp), now met:

1. The filters' pass devices (0.5u/20u MOS held on) settled in 144 us at ss_hot, where they
   are weakest. At 10 um of length they settle in 84 us at ss_hot and 17 to 40 us elsewhere
   (settle bench), with the noise at ss_hot at 29.6 nV/rtHz against 30, rho_20m_2M at ss_hot
   at 0.975 and the nominal offsets at tt at +0.28 and -0.27 mV.

req_curvature (within 0.5% at every corner), still missed:

1. Follower width alone (xr1, xr1r and xvcd from 6.0 to 7.5 um): the curvature moves by about
   -3.3% per um at tt and -3.7% per um at ss_cold, and the widths that null it are 6.48 um at
   tt and ss_hot, 6.17 um at ss_cold and 6.31 um at ff_cold. No single width holds all four
   within 0.5%; 6.3 um gives +0.57% (tt) to -0.54% (ss_cold) (core_blk, schematic).
2. Follower length 3 um and 6 um at the same ratio: the spread between tt and ss_cold stays at
   1.5% and 1.1%.
3. Diode width 8 and 12 um: a wider diode narrows the spread (0.9% at 12 um) but needs a wider
   follower, and with the follower scaled to null it the spread grows back to 1.5%.
   The best figures, on the extracted core, are +0.57% at tt and -0.63% at ss_cold.

sink_headroom (100 mV beyond saturation at every corner), still missed:

1. Sinks at 400u/5u (W/L 80) in place of 200u/10u: 24 mV at ss_hot, 162 mV at tt.
2. Steering devices at twice the width (80u): 44 mV at ss_hot; not kept, because it doubles
   the capacitance at z for 20 mV.
3. A wider or weaker dump-gate follower lifts z: 140 to 230 mV at ss_hot, but the idle
   steering device then passes 0.9 to 6.5 uA at the 200 mV peak at the cold corners. The step
   between M and z grows by about 1.6 mV/K, because the dump's gate drop at its rest current
   falls faster with temperature than the follower's. Fixing that needs a level for z with the
   opposite temperature coefficient, which is not yet designed.
4. A level for z that holds its step to M over temperature (crossing_ff_hot, attempt 4
   below): 116 to 315 mV at the four corners on the extracted core, but it moves with the
   rppd corner and fails other crossings, so it was not kept.

crossing_ff_hot (sinks at least 100 mV beyond saturation at the 200 mV peak at ss_hot and at
ff, 105 C, 3.0 V, with the other core_blk rows held at the four corners), still missed. Every
change below is in blurt_coreaux, which sets the dump gate VGP, and every figure is from
core_blk on the schematic core unless the extracted core is named. Before them the sinks kept
25 mV at ss_hot, -62 mV at ff_hot_3v0 and -83 mV at ff_hot_3v0_wcs, and z rested 0.26 V
(ss_cold) to 0.52 V (ff_hot_3v0) below M. The dump's gate drop at 19 nA falls from 0.66 V at
ss_cold to 0.40 V at ss_hot, while the follower's drop at 10 uA moves by 30 mV (operating
points, no nulls).

1. Follower bias that falls with temperature: the follower's sink takes its gate from MREF in
   place of VBN (1u/8u). MREF rises with temperature, so its current rose too (1.0 to 1.5 uA),
   and the smaller current lifted z everywhere. Sinks 138 mV at ss_hot, 51 mV at ff_hot_3v0,
   12 mV at ff_hot_3v0_wcs, with the idle device at 1.7 uA (ss_cold) and 0.9 uA (ff_cold).
2. VGP from a PMOS diode near the dumps' density (128u/0.5u, about 0.1 uA, well on its source),
   below an NMOS follower (4u/8u) and a PMOS follower (64u/2u) from MREF. z then rests at the
   diode's source, whose level against MREF held within 20 mV over the six corners with
   followers of 20u/2u (NMOS) and 16u/2u (PMOS), but 0.14 V above MREF. Setting the offset
   with the narrow NMOS brought the drift back: sinks 169 mV at ss_hot, 78 mV at ff_hot_3v0,
   69 mV at ff_hot_3v0_wcs, idle 2.5 uA at ss_cold and 1.6 uA at ff_cold.
3. The same diode with its well on VDD, whose body effect gives the offset with little drift,
   and two follower pairs (16u/2u PMOS): sinks 116 mV at ss_hot, 94 mV at ff_hot_3v0, -30 mV
   at ff_hot_3v0_wcs and 98 mV at ff_cold, where 3.6 V deepens the body effect; idle at most
   8.9 nA.
4. One follower pair with a narrow PMOS (7u/2u), whose overdrive rises with temperature and
   takes up the rest of the drift, and the well of the diode on VDD. At the four corners on the
   extracted core the sinks keep 116 mV (ff_cold) to 315 mV (ss_cold), the idle device passes
   at most 68 nA (ss_hot), every other core_blk row holds, req_curvature moves from -0.61% to
   -0.51% at ss_cold and stays at +0.55% at tt, and the noise at ss_hot is 29.4 nV/rtHz.
   rho_200m_10M is 1.016 at tt and 1.026 at ss_hot (rect_200m), and the 20 mismatch samples
   at tt end within -0.47 to +0.86 mV (A) and -0.46 to +0.49 mV (B) (offset). But the PMOS
   overdrive follows the bias current, which the rppd corner sets, and the body effect grows
   with VDD. At the crossings on the extracted core (scripts/crossings.py) the sinks keep
   215 mV at ff_hot_3v0 with the idle device at 420 nA, 68 mV at ff_hot_3v0_wcs and 57 mV at
   ff_cold_wcs, and the idle device passes 2.0 uA at ss_hot_bcs and 173 nA at ss_cold_bcs.
   A 6 um PMOS gives 120 mV at ff_hot_3v0_wcs but 385 nA of idle current at ss_hot, and 8 um
   gives 27 mV at ff_hot_3v0_wcs and 91 mV at ff_cold (schematic). Not kept: it trades two
   failing crossings for five. The level still needs a term that holds against the rppd
   corner, such as an offset from thresholds alone.

rho_20m_10M_stretch (at least 0.95 at 20 mV and 10 MHz, a stretch row that gates nothing),
still missed. On the schematic core the row reads 0.787 at tt and 0.642 at ss_hot (rect_20m_10m
with probes on the steering and dump devices, schematic). Over the last ten cycles z swings by
422 mV (tt) and 489 mV (ss_hot), and for 28% of the period neither the steering nor the dump
device of an output carries a tenth of its peak. M falls on average by 11.7 mV (tt) and 12.0 mV
(ss_hot) against 21.8 mV for G1 times the rectified mean, so the crossing loses about 45% of the
signal charge at both corners. tt reads higher only because of the offset current at XP at zero
input (2.2 mV at the output at tt, 0.24 mV at ss_hot, model records). The swing is the sum of
the two devices' subthreshold gate drops from rest to the peak current, and after the nulls the
rest current is 0.7 to 3.1 nA (steer_rest_current, CI run of 5ce2ea1) rather than the replica's
19 nA, because the residual current at z goes to the dump and the steering device's current
falls as the product of the two stays fixed.

1. Four replica feeds in blurt_coreaux (304 nA into the steering replica, a rest current
   product 16 times larger): 0.922 at tt and 0.848 at ss_hot. z swings by 336 mV (tt) and
   385 mV (ss_hot), M falls on average by 14.3 and 16.0 mV, and M rests 0.24 to 0.27 mV below
   MREF. core_blk (schematic) then misses two rows: the idle steering device passes 1148 nA at
   the 200 mV peak at ss_cold (56 nA as built, limit 100), and the rest current is 102 nA at
   ss_hot (11 nA as built, limit 100). The sinks gain headroom at ss_hot (137 mV against 25),
   because z rests higher.
2. Steering devices and their replica at half width (20u and 80u, xgar 2.5u), rest current as
   built: 0.830 at tt and 0.656 at ss_hot. The smaller gate and source capacitance at z gains
   little, because the sinks' drains and the cascodes set most of it.
3. Sixteen replica feeds (1.2 uA into the replica): 1.067 at tt and 1.062 at ss_hot, with z
   swinging by 247 and 274 mV. This is not a fix. After the calibration each steering device
   rests at 86 nA (tt) and 351 nA (ss_hot), M rests 1.2 and 4.3 mV below MREF, and that floor
   raises the output at every amplitude. The rest current at ss_hot is past the 100 nA of
   steer_rest_current.

The rest current trades the crossing charge against the floor at rest, and of the three only
four feeds keeps the floor near a quarter of a millivolt. In the first 150 ns after the
calibration ends, the dumps carry about 520 nA each at tt and 110 nA at ss_hot with the design
as built, so the free state rests well to the dump side of the balance that the replica sets.
The remaining loss needs less capacitance at z, which changes the drawn core, or a free-state
rest level that the nulls leave balanced, which is not yet designed, so the row stays open.

g1_device_ratio (Req's devices at the gm/I of gmF's pairs, review L2), still open:

Before these attempts, core_blk on the schematic gives G1 of 1.706 to 1.734 and G2 of 0.652
(ss_hot) to 0.675 (ss_cold), so G1·G2 runs from 1.117 to 1.171 and most of its spread is G2's
(run gain-v0). The gm/I of xr2 is 3.2 to 5.0 against 6.0 to 8.8 for the NMOS pair devices. Each
attempt was run with core_blk on the schematic at the four corners, from a scratch copy of the
configuration under build/gain, with the MREF replica changed in the same way as Req.

1. NMOS Req at the NMOS pair's density and length: diode 40u/2u (five 8 um fingers) at 62.5 uA
   over 26 um of rppd (about 3.4 kOhm), which holds M at 1.06 to 1.21 V, follower 1.55u/2u at
   the same density, six PMOS units into M. G1 spreads by 2.9%, from 1.789 (ss_hot) to 1.841
   (ss_cold), and G1·G2 by 6.5% (1.167 to 1.243). The curvature is -1.0% to -2.2%, and it
   spreads by 1.2% over the corners, so no follower width holds all four within 0.5%. The idle
   device passes 128 nA at the ss_cold peak, and the core draws 65 uA more (run gain-v1-final).
   A Req of NMOS devices alone leaves G1 following 1 + gm_p/gm_n of the pairs, which moves by
   about 3% over the corners (gm/I of the NMOS and PMOS pair devices is 7.3 and 5.7 at tt, 6.0
   and 4.6 at ss_hot, 8.8 and 7.3 at ss_cold).
2. Req of both device types, each at its own pair's density: NMOS diode 24u/2u at 37.5 uA over
   53 um of rppd in parallel with a PMOS 32u/2u at 25 uA (well on its source, gate and drain on
   VSS) whose source takes M through 30 um of rppd, follower 2.4u/2u. The curvature is -0.24% to
   +0.66%, the sinks keep 37.5 mV at ss_hot (24.8 mV before) and the idle device passes at most
   17 nA. G1 still spreads by 2.8% (1.548 at ss_hot to 1.591 at ss_cold), G1·G2 reads 1.010 at
   ss_hot against the band's 1.03, and the noise at ss_hot is 31.6 nV/rtHz against 29.8 before,
   with the resistors under Req and G1 8% lower (runs gain-v2b and gain-noise-v2b).
3. The same with a larger PMOS share: NMOS 16u/2u at 25 uA over 80 um, PMOS 48u/2u at 37.5 uA
   over 20 um, follower 2.7u/2u. G1 spreads by 2.5% (1.413 at ss_hot to 1.449 at ss_cold),
   G1·G2 falls to 0.92 to 0.98 and the curvature is +1.7% to +4.4% (run gain-v3-final).
4. No resistors: a PMOS 19.2u/2u at the PMOS pair's density from M to VSS, whose raised
   threshold was to hold M, and an NMOS follower 6.4u/2u at the NMOS pair's density. With its
   well on VDD the body effect put M at 1.57 to 1.65 V, and with the well on vc at 1.39 to
   1.53 V, where gmS has no headroom left (m_headroom -107 mV and -69 mV at ss_hot). G1 spread
   by 5% and 2.8%, and the curvature was -2.6% to -12% (runs gain-v9-vdd and gain-v9-vc).

In the first three attempts G1 is lowest at ss_hot and highest at ss_cold, as G2 is, so G1·G2
spreads further than with the present Req. The resistors that hold M also add noise, and the
present diode at four times the pairs' density tracks gmF better (1.6%) than any of them. The
present Req is kept.

amplitude_gain (compression of the input pairs at 200 mV, review L8), still open:

Before these attempts, g1_ratio_200m is 0.884 (ss_cold) to 0.957 (ss_hot) and the noise at
ss_hot is 29.8 nV/rtHz, both on the schematic (runs gain-v0 and gain-noise-v0). The attempts
change the core only. The trim DAC's replica would have to copy any change of the pairs, and
was not changed.

1. Both pairs degenerated by rppd in series with each source, 10.5 um (NMOS, about 1.4 kOhm) and
   13.5 um (PMOS), so gm·Rs is about 0.5. The tails stay single, so their noise stays common to
   both sides. Req's devices and currents were scaled by 1/1.6 to restore G1. g1_ratio_200m is
   0.949 to 0.994 and G1 1.730 to 1.757, but the idle device passes 196 nA at the ss_cold peak,
   where M now falls further, and the noise at ss_hot is 40.6 nV/rtHz (runs gain-v5a and
   gain-noise-v5).
2. The same at gm·Rs of about 0.2 (4.2 um and 5.4 um), Req scaled by 1.2: g1_ratio_200m 0.929
   to 0.980, the other core_blk rows as before except the curvature at tt (+0.63% against
   +0.58%), and 38 mV for the sinks at ss_hot, but the noise at ss_hot is 34.5 nV/rtHz (runs
   gain-v6a and gain-noise-v6).
3. The NMOS pair, which compresses more, at half its width (16u/2u, two fingers) and the same
   current, Req scaled by 1.2: g1_ratio_200m 0.904 to 0.973, G1 1.766 to 1.814, 157 nA through
   the idle device at the ss_cold peak, and 32.9 nV/rtHz at ss_hot (runs gain-v7a and
   gain-noise-v7).

At a given pair current the product of transconductance and linear range is fixed, so each
attempt buys linearity with gmF, and the noise at ss_hot, referred to the input through gmF,
rises above 30 nV/rtHz even at gm·Rs of 0.2. Less compression at the present gmF needs more
current in the pairs, and with their folds and sinks that is more than the 0.33 mW left of the
4 mW budget. These attempts were run before the VBF and trim DAC capacitors were changed,
which gives back about 1.6 nV/rtHz at ss_hot, too little for any of them.
