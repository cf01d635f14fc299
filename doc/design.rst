BLURT design notes
==================

BLURT is a self-calibrating full-wave rectifier built on the MVDTA technique, on IHP SG13G2 with
sg13_hv MOS only. An Arbel-Goldminz transconductor gmF drives its z and zc outputs through two
common-gate NMOS steering devices into Req, a grounded resistor of two saturated NMOS, so the node
M falls by G1·abs(vin). A second Arbel-Goldminz stage gmS converts MREF - M, where MREF is a replica
of Req at rest, into the output currents XP and XN, each loaded by RL (rppd) to VREF and CAVG
(cmim). The DC output is VOUTP - VREF = G1·G2·mean(abs(vin)).

These notes describe the circuit as built. Where it differs from the plan, the reason is given,
and those changes went through the review recorded in the design review table. Figures are from
the schematic, from `signoff sim signoff/blurt.toml BENCH --corner CORNER` runs of the commit
that carries these notes, unless another run is named.

Levels
------

The first whole circuit rested M at 1.47 to 1.82 V, with Req running at about ten times the bias
unit's current density. That was too high for gmS at 3.0 V and 105 C, and G1 moved by 11% over
the corners. The core was therefore rebuilt around a lower M.

* Req's diode runs at about four times the NMOS pair's current density (12 uA per square
  against 3.1), which rests M at 1.04 to 1.18 V over the corners. G1 = gmF·Req is therefore
  not a device ratio, but it holds within 1.6% over the corners (see the gain below).
* z must rest well below M, so that the idle steering device stays off when M falls by 0.3 V
  at the 200 mV peak. z rests 0.26 V (ss_cold) to 0.50 V (ss_hot) below M, at 0.67 to 0.84 V,
  which leaves no room for a cascoded NMOS sink under it. The step between M and z grows with
  temperature, because the dump's gate drop at its rest current falls faster than the
  follower's. At the ss_cold peak the idle device still passes at most 61 nA, forward.
* Both halves of gmF reach z from above through PMOS cascodes. The NMOS pair folds into
  degenerated PMOS sources (node bz) and the PMOS pair drains straight into its cascode (node
  TRIMZ). z's only NMOS device is a degenerated sink of 100 uA per output at W/L 80, so it stays
  saturated when z falls to about 0.45 V at the 200 mV peak at ss_hot.
* M is too low for an NMOS input pair in gmS, so gmS is a degenerated PMOS pair folded into
  NMOS sinks and cascoded up to XP and XN, with degenerated PMOS sources at XP and XN.

Signal path
-----------

=============== ======================================================= =====================
Stage           Devices                                                 Current at tt
=============== ======================================================= =====================
gmF pairs       NMOS 32u/2u and PMOS 64u/2u, four fingers each            50 uA a device
gmF tails       NMOS 400u/5u degenerated, PMOS 160u/2u                    100 uA each
Folds           PMOS 160u/2u, 38 um of rppd each                         100 uA each
Output sinks    NMOS 400u/5u, 8 um of rppd each                           100 uA each
Steering        NMOS 40u/0.6u, dumps PMOS 20u/0.5u                        19 nA at rest
Req             diode 10u/4u, follower 6.3u/4u, two PMOS units into M     30 uA
gmS             PMOS pair 100u/1u, 7 um of rppd each side                 90 uA a device
gmS folds       NMOS 288u/2u degenerated, cascoded to XP and XN            180 uA each
gmS outputs     PMOS 576u/2u, 50 um of rppd each                          90 uA each
Load            RL 3.18 kOhm (rppd) to VREF, CAVG 10 pF (cmim)
=============== ======================================================= =====================

Each output feeds the source of a steering device (drain M) and of a PMOS dump device (drain
VSS, bulk to z). A replica chain of one steering device and one dump device at four times their
size, in series at 76 nA, puts both gates at the edge of conduction, so each output rests with
about 19 nA through both devices. The dump gate vgp follows MREF down by one NMOS gate drop, so
z rests a fixed step below M.

In a forced state the active steering device carries the 4 uA pedestal. With its gate at VGN,
z then sat about 0.1 V below its free level, and the sinks' output conductance (about 4 uS at
ss, 105 C, where the sink has 0.04 V beyond saturation) turned that step into a trim error. The
free state showed it as 354 nA of rest current in each steering device. The forced gate
therefore takes VGNA, which is one gate drop at the pedestal's current density above ra, a copy
of z's free level made by a PMOS at the dump's rest density. z then keeps its level to within a
few tens of mV through the nulls. VGNA has 20u x 20u of NMOS gate capacitance, because a
steering gate that is switched onto it from VSS at the change from state A to state B pulled it
down by 1 V and it took half a microsecond to recover.

Req is a diode xr2 from M to VSS in parallel with a follower xr1 whose gate vc is set by a diode
at xr1's own current density, stacked on MREF. The follower cancels the square law of the diode
over the 0.3 V swing of M. The MREF replica is a full-scale copy, fed by one PMOS unit directly
and one through the follower-gate diode, so M and MREF both see PMOS units alone.

Gain over the corners
---------------------

core_blk on the schematic gives G1 of 1.706 (tt) to 1.734 (ss_cold) and G2 of 0.652 (ss_hot)
to 0.675 (ss_cold), so G1·G2 runs from 1.117 to 1.171 and most of its spread is G2's.

We tried Req's devices at the pairs' gm/I four times (failure notes, g1_device_ratio). Three
versions need rppd under their devices to keep M at its level, and each spread G1 further, by
2.5 to 2.9%, lowest at ss_hot like G2. The fourth held M up by a PMOS's body effect and put it
too high for gmS. An NMOS Req alone cannot make G1 a device ratio, because gmF also holds the
PMOS pair, and 1 + gm_p/gm_n of the pairs moves by about 3% over the corners. The present Req
is kept.

Both input pairs compress at large input, so the chord gain at 200 mV is 0.884 (ss_cold) to
0.957 (ss_hot) of the small-signal G1. At a given pair current, less compression costs gmF, and
the noise at ss_hot is referred to the input through gmF. Degenerated pairs and a narrower NMOS
pair brought the chord gain to 0.90 to 0.99 but the noise to 32.9 to 40.6 nV/rtHz, before the
VBF and trim DAC capacitors were changed (failure notes, amplitude_gain). The pairs are
therefore unchanged, and the rho rows include the compression.

Bias and start-up
-----------------

The constant-gm beta multiplier (blurt_bias) sets a unit current through its rppd Rb of 7.59 uA
at ss_cold, 10.01 uA at tt, 10.76 uA at ss_hot and 9.86 uA at ff_cold (startup), and its four
rails VBP, VBPC, VBN and VBNC feed every block. Its start-up senses the unit current with a copy
of the NMOS diode xmn1 and its cascode on the same gates. With no current a weak PMOS pull-up
lifts the sense node, and two small NMOS pull VBP and VBPC down until the loop carries current.
Running, the sense sink holds the node near VSS and the pull-up draws about 0.3 uA.

The sense must be cascoded like xmn1. When the core's current collapses during a ramp, VBNC
falls with it, the cascodes starve xmn1 and VBN is left floating high with no current. A sense
sink on VBN alone reads that state as a running bias, which at ss_cold left the bias off after
a power-up from zero (failure notes).

=================================== ======= ======= ======= ======= =======
Figure (us after the ramp)          tt      ss_hot  ss_cold ff_cold Bench
=================================== ======= ======= ======= ======= =======
Bias alone, 1 us ramp               1.68    1.94    1.78    1.40    startup
Analog top, from zero, worst ramp   4.96    6.35    6.19    3.65    powerup
References settled within 0.1 mV    36.4    81.0    43.7    21.3    settle
=================================== ======= ======= ======= ======= =======

The startup bench loads each rail of the bias alone with 100 unit gates. The powerup bench
raises VDD, VDDD and VREF together from zero under the analog top with the extracted core, in
1.5, 2 and 2.5 us with the lines held in reset and in 1 us with the lines as after a
calibration, and gives the last time at which the unit current is more than 5% from its running
value. The 1 us run with the lines as after a calibration is the slowest at every corner. The
settle bench repeats that 1 us power-up with both trims at the mid code and the load on, and
gives the time after which VOUTP stays within 0.1 mV of its final value. Reset may therefore be
released 100 us after power-up. rect_powerup runs the whole circuit at ss_cold through a 2 us
power-up, reset released at 100 us and the FSM's own calibration, and reads rho 1.0066 at 200 mV
and 10 MHz.

References and noise
--------------------

With the tenfold mirrors of the first core, the beta multiplier's noise reached z at about
140 nV/rtHz input-referred, and the bias core's single reference devices set the N/P current
ratio that the trims had to absorb. Every large current source of the core and of gmS is now
degenerated with rppd and mirrors a local diode through an RC low-pass.

* LPG is a one-unit PMOS diode with ten times the folds' resistance, filtered by a 0.5u/20u PMOS
  pass device and a 60u x 60u cmim (about 7 us). The folds, Req's sources and the feed of the
  NMOS reference mirror it.
* vbl copies LPG into an NMOS diode of the sinks' own size, and VBF, its filtered copy, carries
  the sinks and the NMOS tail. VBF's filter is fast (about 1.5 us) with about 37 pF of NMOS
  gate capacitance, because the sinks' drains swing with z and couple into it. The capacitor is
  50 fingers of 20u/10u. As one 100u/100u device its own channel resistance left it resistive at
  1 MHz, and it was the largest single noise source at ss_hot.
* LPU is a filtered copy of VBP for the PMOS tail, which has no room for degeneration at 3.0 V.
* gmS has a chain of its own: the tail diode is fed from VBN, the fold diode from the tail diode
  and the output-source diode from the fold diode, so the current balance at XP is a ratio of
  local devices.
* Every drop of that chain grows with the bias current, which is largest with fast rppd. At ss,
  3.0 V and 105 C with fast passives the first sizes left the output diode's sink xud 149 mV
  below saturation. The tail group now runs at a third of its first current density, the fold
  and output groups at a quarter and the fold cascodes at half, and the cascode gate sits one
  wider diode lower. Every gmS device keeps at least 100 mV beyond saturation at the four
  corners and the five crossings (hr_gms_mv of core_blk, 111 mV at ss_hot_bcs on the extracted
  core).
* The wider gmS devices carry more gate capacitance and turn the filters' pass devices further
  on, and with every pass device at 10 um the noise at ss_hot rose from 29.8 to 30.3 nV/rtHz
  (noise, schematic). The fold gate's pass device is therefore 20 um long and the tail gate's
  5 um, which gave 29.7 nV/rtHz. A 20 um pass device on the tail gate gave 30.5 nV/rtHz.

The local references take the tenfold mirrors out of the bias core's path, but not every single
device. The 4u/2u NMOS unit xlu that feeds LPG and the bias core's own diode xmn1 still set the
ratio of the LPG-derived currents to the PMOS tail, which takes LPU from VBP. Applying 1-sigma
threshold offsets one device at a time, the review of the redesign found 2.95 mV sigma at tt
before calibration, 70% of it from these two devices. That is well inside the trim's 25 mV.

The .noise estimate with the steering held in state A is 26.2 nV/rtHz at ss_hot, including
the bench's 1 kOhm of source resistance (noise bench, extracted core, noise bench run at 50595a1). ngspice has no
periodic noise analysis, so this is an estimate from .noise with the steering held. It was
29.6 nV/rtHz with the VBF capacitor as one 100u/100u device and without the trim DAC's
reference filters.

The noise bench also runs the forced trim at code 0 and code 63 in each state, with the idle
trim at 63, and prints the largest of the four as vn_end_nv (project row noise_1M_end_codes).
An end code is judged at the DC input that puts the output on its null, because that is where a
part whose offset needs the code sits. At zero input the 31.5 LSB of code 63 exceed the 4 uA
pedestal, the steering device turns off and the figure reads about 2000 nV/rtHz, which says
nothing about a calibrated part.

=============== ============ ============ ==================================
Case (ss_hot)   Before       After        Input at the null
=============== ============ ============ ==================================
mid code        29.58        27.72        +1.4 mV (state A)
code 0          29.23        27.47        +26.9 mV (A), -26.9 mV (B)
code 63         31.53        28.41        -23.2 mV (A), +23.2 mV (B)
=============== ============ ============ ==================================

The figures are in nV/rtHz from noise runs at ss_hot on the extracted core before the gmS sizes
above, state A and state B agree within 0.01 nV/rtHz, and "before" is the DAC without the
reference filters described under the trim DAC. A .noise breakdown at code 63
put the growth in the DAC. Its dp diode (xmd1) and the device that feeds it (xmcv) reach TRIM
through all 63 LSB of bit sources, so their share doubles from the mid code to code 63 (3.0 to
5.9 and 2.8 to 5.5 nV/rtHz input-referred), and the replica, the divider and the bias rails
reach it through the net 31.5 LSB. The filters cut the DAC's share at code 63 from 14.3 to 7.2
nV/rtHz, of which the dp pass device itself gives 3.3. The idle trim moves the figure by less
than 0.1 nV/rtHz between codes 32 and 63.

The pass devices of the core's reference filters are 0.5u/10u MOS held on, apart from the two in
gmS described above. With 20 um of length they settled in 144 us at ss_hot, against the 100 us
after which the reset may be released, and 10 um raised the noise at ss_hot from 29.3 to 29.6
nV/rtHz (settle and noise benches of 5ce2ea1, whose settle bench ramped VDD alone). Their
settling after a power-up is given under the bias above. The whole-circuit benches other than
rect_powerup start from a DC operating point with DC supplies, so the filters start settled
there.

Calibration
-----------

The plan's single trim acts as an input offset in both steering states, so it cannot remove a
current that appears in z and zc with the same sign, such as the difference between the NMOS and
PMOS tail currents of an Arbel-Goldminz stage. We use two trim DACs. Trim A injects into the
source of the PMOS cascode of z (node TRIMZ, near 1.6 V), trim B into that of zc (TRIMZC). Each
acts only on its own output, and each output carries the signal in one half-wave only, so
searching trim A in state A and then trim B in state B nulls each half-wave on its own path,
including the offset current at XP. That correction reaches M only while a steering device
conducts. With no input both devices rest near 19 nA, the correction current goes to the dumps,
and the offset current at XP shows at the output (2.46 mV at tt in the review of the redesign).
It is an offset at zero input only, and the rho rows include whatever it adds under signal.

The FSM runs two six-bit searches. A decision is 7 cycles of the 10 MHz clock: one cycle applies
the trial code with CAVG in reset, five integrate, and the last strobes the comparator. The FSM
keeps the bit when the comparator reports XP above VREF, which means that the trial code is
still too low.

====== =======================================================
Cycles What happens
====== =======================================================
1      idle after reset release
1      entry, CAVG in reset
42     six decisions on trim A, state A forced, pedestal in z
1      switch to state B, CAVG in reset
42     six decisions on trim B, state B forced, pedestal in zc
1      exit: input released, load on, done
====== =======================================================

The first clock edge that sees reset released starts a one-cycle idle state, so done rises on
the 88th rising edge after reset release, 87 clock periods after the first one.

In state A a 4 uA pedestal is drawn from z, so steering device 1 passes both signs of the error
current, and a full 10 uA unit is pushed into zc for its dump; steering device 2 has its gate at
VSS. State B swaps the roles. The MREF replica draws 4 uA in either state. When an error current
larger than the pedestal turns the steering device off, M sits 4 uA times Req (about 21 mV) above
MREF, and the comparator must still read the right sign against the offset current at XP. That
offset comes from gmS's local current chain under mismatch and reached about 2 uA in one of the
20 samples at tt, which with a 2 uA pedestal ended with both codes at 63. Every pedestal source
stays on and is steered into a dump node while its state is off, so that the state changes do
not kick VBN and VBP.

A plain search ends on the highest code that still reads too low, which leaves up to one LSB of
one sign. While CAL is high, half an LSB is drawn from the trim node of the forced output, so
the search ends on the code nearest to the null.

Calibration testbench
---------------------

The FSM is checked in Icarus around the real-number model of the analog path
(model/blurt_model.sv) at the model's typical parameters, so every comparator decision comes
from the error current that the model integrates on CAVG. The testbench
(tests/fsm/blurt_cal_tb.sv) runs 37 calibrations side by side on one 10 MHz clock, each with
its own FSM, model and reset. A 50 mV sine at 1.3 MHz is applied at the input all through the
run, so the search also shows that CAL keeps the input out of it.

* 33 cases sweep the offset of state A from -40 to +45 mV, past both ends of the 25 mV trim
  range, with state B taking the same offsets in reverse order. Two offsets sit exactly on a
  decision threshold (-17 and +5 LSB).
* 4 cases add a second reset pulse of 250 ns: in search A, in search B, 25 ns before the edge
  that sets done, and in hold.

Each case is judged on six checks, and the reset cases on a seventh.

============ ================================================================================
Check        Passes when
============ ================================================================================
done         done is high at the end of the run
cycles       done rises on the 88th rising clock edge after the last reset release
code A, B    each code lies within the range that the rule below allows
sequence     six strobes in each forced state, never both states forced, CAL and LDOFF high
             whenever a state is forced, no strobe while CAVG is in reset, no unknown output
hold         after done, the codes and done hold and every other output stays low
reset values 1 ns after the reset edge, both codes are 32, CAL, FA, LDOFF and CRST are high,
             and FB, STRB and done are low
============ ================================================================================

The model gives each offset as the input that nulls its state at the mid code. One code moves
that null by -lsb_a in state A and by +lsb_b in state B, because each trim feeds its own output
and z and zc carry the signal with opposite signs. While CAL is high the half-LSB rounding
shifts the residual by half an LSB, so the search ends on the highest code c for which
d·offset - (c - 32)·LSB is positive, where d is -1 in state A and +1 in state B. That is the
code nearest to the null, 31.5 + d·offset/LSB, held to 0 and 63. The comparator offset, referred
to the input through the integrator gain gmF·Req·gmS·T/CAVG (T is the five integrating cycles),
can move the threshold either way. We allow twice that, plus 0.05 LSB for the integration step,
and accept every code between those of offset - allowance and offset + allowance. At the
model's typical parameters the gain is 17.7 and the allowance 0.18 mV (0.22 LSB).

The reset test (tests/fsm/blurt_cal_reset_tb.sv) runs blurt_cal alone, with comparator
decisions from a fixed-seed LFSR. Every flip-flop starts unknown. Reset is asserted with the
clock stopped, held over four rising clock edges, released for a full calibration into hold, and
asserted again in hold and in mid-search between clock edges. Every output bit is sampled at
each clock edge under and after reset, and every x or z counts as one unknown.

``make fsm`` runs both, and the command bench fsm in signoff/blurt.toml runs the same target.
``signoff sim signoff/blurt.toml fsm --corner tt`` gave these figures.

================= ========== ===========
Figure            Result     Limit
================= ========== ===========
checks            226
failures          0          at most 0
reset_samples     481
reset_unknowns    0          at most 0
================= ========== ===========

Offsets beyond the trim range end on code 0 or 63 in both states. In state A an offset of
-24.70 mV ends on code 62, where the nearest code is 63, because the residual of 0.05 mV at the
trial of code 63 gives the comparator 0.8 mV against its 1.2 mV offset. The rule allows 62 and
63 there.

The planted logic fault (tests/faults/cal_b_decision_inverted.patch) inverts the comparator
decision in search B only. With it every state B code runs to 0 or 63, and the bench reports
37 failures.

Trim DAC
--------

Each trim DAC is a six-bit bipolar current DAC whose LSB is a fixed fraction of gmF, so that
the input-referred LSB holds over process and temperature. The trim rows need a step of at most
0.8 mV and a range of at least 25 mV, so the LSB must stay within about half a percent at every
corner.

* An rppd divider takes vd = VREF·Ra/(Ra + Rb), about 51 mV, from the fixed 1.65 V VREF.
* vd drives a replica of both input pairs at the core's current densities. The replica's
  difference current, (gm_n + gm_p)·vd/8, feeds a reference diode of 16 LSB units, so one LSB
  is gmF·vd/64 at TRIMZ and vd/64 referred to the input.
* Cascoded PMOS bit sources stay on and are steered between TRIM and VSS by PMOS switches.
  A cascoded NMOS sink draws the fixed 31.5 LSB from TRIM, so the output is (code - 31.5) LSB.

=========== =================================== ================ ==============
Replica     Devices                             Current          Core device
=========== =================================== ================ ==============
NMOS pair   6.4u/2u, one finger a side          10 uA a side     1/5
NMOS tail   two bias units, unit cascodes       20 uA
PMOS pair   8u/2u, one finger a side            6.25 uA a side   1/8
PMOS tail   20u/2u on VBP                       12.5 uA
=========== =================================== ================ ==============

The NMOS half folds through a cascoded PMOS mirror into a diode, and an 8:5 mirror passes its
difference current to the reference diode, so both halves carry the same weight as in gmF. The
replica pair drains sit under wide cascodes, because an offset between the two drains shows up
in the difference current.

A few choices are not obvious from the netlist.

* The tails are whole bias units. The NMOS tail is cascoded from VBNC like the unit that feeds
  the core's NMOS reference chain, whose tail holds 0.993 of ten units at every corner. An
  uncascoded tail drifted by 1.7% against it.
* The NMOS replica fingers are 6.4 um rather than the core's 8 um, because two units feed
  10 uA a side. Their gm per current stays within 0.16% of the core finger's over the corners,
  where 4 um fingers moved by 0.7%.
* The 51 mV drive compresses the replica's difference current by up to about half a percent,
  most at the cold corners. A 26 mV drive with 8 LSB units cut the compression to a quarter but
  raised the LSB at ff_cold by 0.2% against tt, so the spread over the corners did not shrink
  (0.32% against 0.29%).
* TRIMZ rests at 1.61 to 1.77 V. NMOS steering switches cannot pass that level at 3.0 V, and
  without its cascode the fixed sink ran 0.25 LSB high.
* The fixed sink and xmcv take db through a 0.5u/20u NMOS pass device, and the bit sources take
  dp through a 0.5u/5u PMOS pass device, so the gate area of each group forms a low-pass. This
  keeps the reference's noise out of TRIM at 1 MHz (see References and noise). The PMOS pass
  device is short because the bit sources' gate leakage drops across it. At 20 um it dropped 9
  uV and raised the sources' current by 0.016% (trimdac, tt). At 5 um the LSB moves by at most
  +0.003% against the unfiltered DAC at the four corners (trimdac). On the extracted core the
  trim bench then gives a largest step of 0.79994 mV at ff_cold (0.79988 mV before) and a range
  of 25.008 mV at ss_cold (25.006 mV before), so the margins stay at 0.008% and 0.03%. The
  sources stay on, so a code step barely disturbs the filtered gates. The worst mean error over
  100 to 600 ns after a step rose from 9e-5 to 5e-4 LSB at tt and is 7e-4 LSB at ss_hot
  (trimdac_step), and every step settles to 0.1 LSB within 2.2 ns. At ss_cold the bench needs
  reltol 1e-4 to find its operating point. There the first four steps of the search read 0.012
  to 0.040 LSB of mean error and the later ones at most 0.0013 LSB, and every step settles to
  0.1 LSB within 1.6 ns (trimdac_step at 50595a1 with that tolerance, four corners).

The core's own gain falls towards the ends of the trim range, so the end steps are 0.3% (tt)
to 0.5% (cold corners) larger than the LSB at the centre, and range/31.5 is about 0.1% above it.
With Ra at 61.01 um the block bench (trimdac, schematic core) gave an LSB at the centre of
0.7934 mV (ss_cold) to 0.7956 mV (ss_hot, ff_cold) and a DAC supply current of 43.8 to 55.6 uA.
On the extracted core the trim bench then missed the step at ff_cold by 0.08% (0.80067 mV, CI
run of cee61c9) while the range at ss_cold had 0.13% to spare (25.032 mV), so Ra was shortened
by 0.1% to 60.945 um. The trim bench gives these figures with the extracted core
(`signoff sim signoff/blurt.toml trim --corner C`, at 09c2614).

======= ================== ================== ============
Corner  Largest step (mV)  Smallest step (mV) Range (mV)
======= ================== ================== ============
tt      0.79743            0.79441            25.045
ss_hot  0.79627            0.79455            25.046
ss_cold 0.79781            0.79276            25.006
ff_cold 0.79988            0.79466            25.057
======= ================== ================== ============

Both rows now hold at the four corners, with 0.015% of margin on the step at ff_cold and 0.02%
on the range at ss_cold. The margin is that small because the window for the LSB is 0.8% wide
and the corners spread the largest step by 0.45%.

The divider draws a further 3.2 uA from VREF at tt. The block bench takes gmF from the core
itself in state A, as the trim current needed for the null at -1 mV and +1 mV of input, and
holds TRIM at the TRIMZ level of that null.

The four corners of the limits are not the worst case. At ff, 105 C and 3.0 V the replica
compresses least, the NMOS replica tail's cascode is below saturation (0.15 V against 0.30 V),
and the core's measured gmF falls 0.1% further below its pairs' gm, so the step is largest
there. With Ra at 61.01 um and the schematic core the step read 0.8019 mV. With Ra at 60.945 um,
the reference filters and the extracted core, the trim bench run once outside CI
(`signoff sim signoff/blurt.toml trim --corner ff_cold --at temp=105 --at vdd=3.0`) gives a
largest step of 0.79931 mV, a smallest step of 0.79768 mV and a range of 25.141 mV, so both rows
hold there with 0.09% on the step. At ss, -40 C and 3.6 V the LSB is 0.7940 mV (trimdac).

Trim window under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

The two trim rows leave a narrow window for the LSB. The range needs 31.5 LSB of at least
25 mV, so the LSB must be at least 0.7937 mV, and no step may exceed 0.8 mV. The window is 0.8%
wide, and the end steps already run 0.3% to 0.5% above the LSB at the centre. The corners use up
the rest at nominal matching (0.008% left on the step at ff_cold, 0.03% on the range at
ss_cold). Even with the LSB centred in the full window at a single corner, 20 samples would
all stay inside it only with a sigma of about 0.2% (two sigma), or 0.13% for three sigma.

Over the 20 fixed-seed mismatch samples at tt
(`signoff sim signoff/blurt.toml trimdac --corner tt --samples 20`, with the reference filters)
the LSB at the centre has a mean of 0.806 mV and a sigma of 0.027 mV (3.3%), from 0.750 to
0.857 mV. Three samples have their LSB within the window and none of them keeps every step
within 0.8 mV. The DAC's current per LSB spreads by 3.7% and the core's gmF by 1.8%. The largest
step within a sample reaches 0.943 mV, up to 14% above that sample's LSB, from the mismatch of
the bit sources, and the smallest range is 23.44 mV. The DAC before the filters drew other
samples (its netlist had fewer devices) and gave a sigma of 4.0%.

The kit's mismatch model gives each sg13_hv device a threshold sigma of 7 mV·um (NMOS) or
4.5 mV·um (PMOS) over the square root of its gate area. We took the LSB's sensitivity to each
matched pair from trimdac runs at tt with a 1 mV source in series with one gate.

=============================== ============= =========== ============= ==========
Pair                            Gate area     Sigma of    Sensitivity   LSB sigma
                                per device    the pair
=============================== ============= =========== ============= ==========
NMOS replica pair xmna, xmnb    12.8 um2      2.77 mV     1.09 %/mV     3.0%
PMOS replica pair xmpa, xmpb    16 um2        1.59 mV     0.87 %/mV     1.4%
8:5 mirror xmdn, xmdh           128, 80 um2   0.64 mV     0.86 %/mV     0.55%
PMOS-half load xmla, xmlb       960 um2       0.32 mV     1.00 %/mV     0.32%
xmcv against xmr                320, 640 um2  0.48 mV     0.73 %/mV     0.35%
=============================== ============= =========== ============= ==========

The table sums to 3.4% against the 3.7% that the samples give for the DAC's current per LSB, and
95% of its variance comes from the two replica pairs, whose offset adds to the 51 mV drive. To
bring the DAC's share to 0.15%, the pairs would need about 500 times their gate area, which at
the core's finger length and current density is about 500 times their current. A larger drive
would need proportionally less, but at 51 mV the replica already compresses by half a percent.
The core's own gmF spreads by 1.8%, and no change to the DAC reaches it, so no DAC that fits the
4 mW budget keeps both rows over mismatch. A replica of four times the area at the same density
would add about 100 uA a DAC, which takes power_tt past 4 mW, and would still leave about 2.5%
in all, so we did not try it.

What the trim must do under mismatch is null the offset, and that is judged by the offset rows
over the 20 mismatch samples of the offset bench. In the CI run of 9b4dec3 the residuals are
-0.83 to +0.91 mV (state A) and -0.80 to +0.52 mV (state B) against 1.5 mV, with 3.53 and 3.77
mV sigma before calibration. The rounding leaves at most half of the largest step, 0.47 mV in
the worst sample above, and the smallest range, 23.44 mV, is 6.2 sigma of the offset before
calibration.

Crossing corners
----------------

The sign-off corners pair slow devices with 3.0 V and fast devices with 3.6 V. We ran each
block's shortest bench once outside CI at the crossings that the specification's ranges also
allow, with `python3 scripts/crossings.py` (decks written by signoff at tt, corner lines
swapped, blurt_core extracted). The record below is from that run and from schematic runs of
core_blk with the same corner lines. core_blk was run again at every crossing with the gmS
sizes of the fast-passive fix (`python3 scripts/crossings.py --bench core_blk`), and the
ss_hot_bcs row comes from that run.

============== ======= ===== ===== ======== ===================================================
Crossing       MOS     Temp  VDD   Passives Result
============== ======= ===== ===== ======== ===================================================
ss_cold_bcs    ss      -40 C 3.0 V fast     every block works; idle device 41 nA at the peak
ff_hot_3v0     ff      105 C 3.0 V fast     sinks 61 mV short of saturation at the 200 mV peak
ff_hot_3v0_wcs ff      105 C 3.0 V slow     sinks 83 mV short of saturation at the 200 mV peak
ss_hot_bcs     ss      105 C 3.0 V fast     gmS 111 mV beyond saturation, trim null 2.8 uA
ff_cold_wcs    ff      -40 C 3.6 V slow     every block works; Req curvature -1.4%
============== ======= ===== ===== ======== ===================================================

* The bias loop (loop gain 0.58 to 0.61), the input switch, the load, the shifters (every
  excursion beyond a rail 32 to 73 mV) and the comparator (offset 1.1 to 1.3 mV, every
  excursion at most 51 mV) work at every crossing.
* The trim DAC's LSB at the centre is 0.794 to 0.799 mV at every crossing (trimdac). The
  trim bench, run once at ff, 105 C, 3.0 V, misses the step there (see the trim DAC above).
* At fast and hot with 3.0 V the output sinks leave saturation at the 200 mV peak. The step
  between M and z grows with temperature, and fast devices take M lower still. Lifting z with a
  wider or weaker dump-gate follower gives the sinks room there, but lets the idle steering
  device pass 0.9 to 6.5 uA at the cold corners, so it was not kept. A dump gate level that
  holds the step over temperature meets the four corners but moves with the rppd corner, and
  it failed five crossings (failure notes, crossing_ff_hot). This is the same cause as the
  sink_headroom row at ss_hot, and both are listed.
* At ss with fast passives the gmS reference chain (xud) left saturation with the first gmS
  sizes, as the review of the redesign found, and XP rested 18 mV below VREF after the nulls
  (core_blk, schematic). With the present sizes every gmS device keeps 111 mV there
  (hr_gms_mv) and XP rests 1 mV below VREF. The trim null of 2.8 uA is the core's own null of M against MREF, which gmS does
  not enter, and the calibration has range for it.
* On the extracted core, the first core_blk run at ff_hot_3v0 gave a negative Req and the one
  at ff_hot_3v0_wcs 6.5 uA of idle current, where the schematic gives 5.0 kOhm and 0.06 uA. In
  the rerun with the present gmS both agree with the schematic (5.0 and 6.0 kOhm, 0.06 and
  0.08 nA). We did not find the cause of the first result.

Calibration logic layout
------------------------

blurt_cal runs from VDDD (1.2 V) on a 10 MHz clock. It is synthesised, placed and routed in
the kit's stock OpenROAD flow with the platform ihp-sg13g2, by `make flow` (flow/run.sh, with
flow/config.mk and flow/blurt_cal.sdc). The build goes to build/flow and takes about a minute on
two cores. The flow bench of signoff/blurt.toml runs the same script and prints the slack at each
corner and the detailed router's violation count.

* Both Liberty corners are loaded in every step and repaired together: slow (1.08 V, 125 C) and
  fast (1.32 V, -40 C). Hold is repaired with a margin of 0.1 ns.
* The SDC derates every cell and net delay by 5%, early by 0.95 and late by 1.05, and sets a
  clock uncertainty of 0.2 ns for setup and 0.05 ns for hold.
* Each input and output gets 20 ns of the period outside the block for the comparator and the
  level shifters, and zero as its minimum, so hold is checked against a neighbour with no
  delay. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF.
* The flow's tracks are moved to the cells' grid (0.48 um by 0.42 um on Metal1 to Metal5), the
  global router's layer adjustment is 0.3, and the clock tree's clusters hold at most 8 sinks
  to respect the Liberty fanout limit.

The flow's own metrics give only the worst slack over both corners, so a step after its final
report (flow/corner_slack.tcl) writes the worst setup and hold slack of each corner from the
routed parasitics. The figures below come from the flow bench
(`signoff sim signoff/blurt.toml flow --corner tt`) and the flow's reports of the same run, at
commit 7acbed8.

===================================== ==========================================
Figure                                Routed blurt_cal
===================================== ==========================================
Cells (no fill)                       200, of which 30 flip-flops
Cell area                             3016 um2 (2654 um2 after synthesis)
Core and die                          8491 um2 core, 129.1 um x 129.1 um die
Setup slack, slow / fast              78.26 ns / 79.18 ns
Hold slack, slow / fast               0.388 ns / 0.132 ns
Route violations                      0 (no antenna violation)
Power, slow / fast                    19.9 uW / 30.0 uW
===================================== ==========================================

The setup slack is set by the 20 ns input budget on comp. The worst hold path at the fast corner
runs between two state registers. Hold repair after the clock tree added three delay cells, on
comp, on rst_n and on one internal path. The power comes from the flow's report_power with its
default switching activity on the inputs, not from the FSM's own activity. The flip-flops and
the clock tree take over 90% of it.

The flow does not check the layout beyond the detailed router's own rules and antenna check.
Its LVS target fails as installed and is not run, and the routed block is not yet part of the
analog layout. The benches simulate the RTL through d_cosim.

Whole-circuit benches
---------------------

rect_200m, rect_20m, rect_20m_10m, offset, cal, power and the circuit run of the model bench
share one rig (benches/include/rig.spice): DC supplies, the reference through 100 Ohm, each
input through 500 Ohm, 100 fF on each output, and the calibration FSM in d_cosim. They start from
a DC operating point, assert reset at 2 ns and release it at 0.5 us. done rises 9.23 us into the
run at every corner, and the input starts at 9.5 us.

The power-up decks (powerup, settle and rect_powerup) take the same input, analog top and loads
(benches/include/top.spice), with supplies and reference that rise from zero
(benches/include/ramp.spice) and, where no FSM runs, control lines that rise with VDDD
(benches/include/lines.spice). The FSM's output bridges drive their lines at full VDDD from time
zero, so during the ramp of rect_powerup those lines lead VDDD. rect_powerup caps the step at
10 ns through the reset and guides it with a breakpoint every 4 ns from 0.2 us before reset
release (comment in the deck).

The 10 MHz clock drives the calibration logic alone, which runs in Icarus, so the rig gives it
to the FSM as a digital clock (d_osc). Every FSM output still reaches the level shifters with
200 ps edges through 50 Ohm. As an analog pulse, each of its four corners a cycle restarted the
time step where no analog node moved. The offset deck at tt took 9,928 time points with the
analog clock and 6,384 with the digital one, with the same codes and residuals within 1 uV
(ngspice runs of the deck written by signoff for 763f780, with rusage, schematic blocks and the
extracted core, outside CI).

The time step is capped at 2 ns while a 10 MHz sine is applied, because 4 ns moved rho at
200 mV by 0.7% at tt. The 2 MHz sine of rect_20m and the slow ramps of the offset deck run at
10 ns (rho at 20 mV moved by 0.004%). Both figures come from `signoff sim` runs at tt on the
benches as committed in 763f780, extracted core, outside CI.

The cal and offset benches run the same deck (benches/offset.sp). cal runs it at the four
corners for the cycle count and the residuals at nominal matching, and offset over the 20
mismatch samples.

The trim bench finds the input that nulls the output at each of the 64 codes of a DAC, in the
DAC's own state, with a DC sweep a code (benches/trim.sp). Every sweep starts from an operating
point of its own, which needs gmin stepping because the bit lines' level shifters latch, so
scripts/trim_bench.py runs the two DACs in two ngspice runs side by side and reports the
largest and smallest step and the smaller range of the two.

Ports
-----

=============== ==========================================================================================
Subcircuit      Ports, in order
=============== ==========================================================================================
blurt_core      VDD VSS INP INN TRIMZ TRIMZC Z ZC M MREF G1 G2 VGN VGP LPG LPU VBF VPC
blurt_coreaux   VDD VSS TRIMZ TRIMZC Z ZC MREF FA FB CAL G1 G2 VGN VGP LPG LPU VBF VPC VBP VBPC VBN VBNC
blurt_gms       VDD VSS M MREF XP XN VBP VBPC VBN VBNC
blurt_afe       VDD VDDD VSS VREF PINP PINN VOUTP VOUTN CAL FA FB LDOFF CRST STRB TA0..TA5 TB0..TB5 COMP
blurt_cal (rtl) clk rst_n comp, trim_a[5:0] trim_b[5:0] cal force_a force_b load_off cap_reset strobe done
=============== ==========================================================================================

blurt_core is the drawn leaf, with the devices whose matching sets the offset and the gain.
blurt_coreaux holds the filtered references, the gate drive of the steering devices, the
pedestals and the rounding, and stays schematic. The analog top carries 18 up shifters (six state
and timing lines and twelve code bits) and one down shifter for the comparator.
