BLURT precision full-wave rectifier
===================================

BLURT is a self-calibrating full-wave rectifier for the ripple and AC-amplitude monitor of a
power-management chip, on IHP SG13G2 with sg13_hv MOS only. Its DC output is the mean of the
absolute value of a differential input at a gain of one, held near unity from 20 mV to 200 mV of
peak input and up to 10 MHz. At start-up a calibration logic searches two 6-bit trim codes, one
for each half-wave, with the input shorted, and then releases the rectifier.

The rectifier is an MVDTA circuit. An Arbel-Goldminz transconductor gmF steers its two outputs
through common-gate NMOS devices into a MOS resistor Req, so that the node M falls by G1·abs(vin)
with G1 = gmF·Req. A second stage gmS turns the rectified voltage into the output currents XP
and XN on RL (rppd) and CAVG (cmim), with G2 = gmS·RL. A constant-gm bias with rppd makes gmS
track RL, so G1·G2 holds over process and temperature.

The gmF core with its steering devices and Req is drawn (blurt_core, 132.0 um by 136.8 um) and
every figure with "extracted core" below simulates its extracted capacitance. Every other
analog block is a schematic simulated with junction areas and estimated wire loads. The
calibration logic is RTL in the analog benches (Icarus in ngspice's d_cosim) and is routed on
its own in the kit's standard cells.

Pins
----

=========== ========= ======================================================================
Pin         Direction Function
=========== ========= ======================================================================
VDD         supply    analog supply, 3.0 to 3.6 V
VDDD        supply    logic supply of the calibration logic and the level shifters, 1.2 V
VSS         ground    common ground and substrate
VREF        input     mid-rail reference, 1.65 V, from a source of at most 100 Ohm
PINP, PINN  input     differential input, common mode at VREF
VOUTP       output    rectified output, VREF + G1·G2·mean(abs(vin)) across RL and CAVG
VOUTN       output    complementary output, not trimmed by the calibration, so ρDC holds on
                      VOUTP only
CLK         input     calibration clock, 10 MHz, VDDD levels
RSTN        input     active-low reset of the calibration logic, VDDD levels
DONE        output    high once both trim codes are held, VDDD levels
=========== ========= ======================================================================

The output is meant for a sampling input of about 100 fF. The trim codes and the forced-state
lines are internal, and the analog top blurt_afe brings them out only for the benches.

Operating conditions
--------------------

============================ ====================== ============================================
Parameter                    Range                  Note
============================ ====================== ============================================
VDD                          3.0 to 3.6 V
VDDD                         1.08 to 1.32 V         1.2 V nominal
Junction temperature         -40 to 105 C
VREF                         1.65 V                 mid-rail, from the system's bench reference
Input peak                   5 to 350 mV            judged at 20 mV and 200 mV
Input frequency              up to 10 MHz
CLK                          10 MHz                 a digital clock into the logic in the benches
Reset release after power-up at least 100 us        the reference settling below
============================ ====================== ============================================

Calibration
-----------

After reset the logic shorts the input (CAL), opens RL (LDOFF) and forces state A, in which a
pedestal of 4 uA flows through the active steering device. For each bit of trim A it sets the
trial code, resets CAVG to VREF for one cycle (CRST), lets the error current integrate for five
cycles and strobes the comparator in the seventh, when the bit is decided. The comparator reads XP against VREF, and the bit
is kept or cleared. Trim B is then searched the same way in state B. The logic releases CAL,
LDOFF and the forced state, holds both codes and raises DONE, 87 cycles after the reset release.
While CAL is high, half an LSB is drawn from the trim node of the forced output, so that the
search rounds to the nearest code.

Performance
-----------

Every figure below comes from `signoff run` of the continuous-integration script on a clean
clone, unless a row names another run. Figures marked "extracted" simulate the drawn core's
extracted capacitance with every other block on its schematic. Rows without a corner column
hold at tt (3.3 V, 27 C), ss_hot (3.0 V, 105 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V,
-40 C), with the kit's resistor and capacitor corners set against the transistors (wcs with
ss, bcs with ff).

DC transfer ratio
~~~~~~~~~~~~~~~~~

ρDC is the mean output over the last whole input cycles against 2A/π for a sine of peak A, after
the start-up calibration, at nominal matching. The design gain is one.

================= ========== ========== ========== ========== ==================
Condition         tt         ss_hot     ss_cold    ff_cold    Limit
================= ========== ========== ========== ========== ==================
200 mV, 10 MHz    1.0138     1.0056     1.0067     1.0129     0.93 to 1.05
20 mV, 2 MHz      1.0858     0.9838     1.1584     1.1253     at least 0.90
20 mV, 10 MHz     0.8265     0.6122     0.9211     0.9491     0.95 (stretch, missed)
================= ========== ========== ========== ========== ==================

All three are extracted, from the CI run of 62b1cc2. The 20 mV, 10 MHz row is a stretch goal
and gates nothing. After a power-up from zero in 2 us, with reset released 100 us later and the
logic's own calibration, ρDC at 200 mV and 10 MHz is 1.0066 at ss_cold (rect_powerup,
extracted core, CI run of 9b4dec3). The small-signal gain G1·G2 (core_blk,
extracted) is 1.126 (tt), 1.120 (ss_hot), 1.173 (ss_cold) and 1.148 (ff_cold); both input pairs
compress, so the chord gain at 200 mV is 0.88 to 0.96 of it.

Offsets before and after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset is the input-referred null of the output with the steering forced to one state,
read on slow input ramps up and down after the calibration (offset bench, extracted core). The
pre-calibration figure is the null at the mid code (32) of both trims.

=============================== ================================= ==================== =========
Figure                          20 mismatch samples at tt         Nominal, 4 corners   Limit
=============================== ================================= ==================== =========
State A, before calibration     -4.65 to +7.16 mV, sigma 3.53 mV  +1.78 to +2.88 mV
State B, before calibration     -9.31 to +5.25 mV, sigma 3.77 mV  -2.95 to -2.15 mV
State A, after calibration      -0.83 to +0.91 mV                 -0.23 to +0.63 mV    ±1.5 mV
State B, after calibration      -0.80 to +0.52 mV                 -0.55 to +0.19 mV    ±1.5 mV
=============================== ================================= ==================== =========

At nominal matching the searches end on codes 34 (tt), 35 (ss_hot, ff_cold) and 33 (ss_cold)
in both states. The nominal figures come from the cal bench, which runs the offset deck at the
four corners. All figures are from the CI run of 9b4dec3.

The residual offsets hold at the temperature and supply at which the calibration ran, because
each is read at the corner of its own calibration. The codes are held after DONE, so the offset
moves with temperature and supply from there on, and a reset repeats the calibration at the
present conditions.

Trim and comparator
~~~~~~~~~~~~~~~~~~~

Each trim DAC is a six-bit bipolar current DAC whose LSB is a fixed fraction of a replica of
gmF, so the input-referred step holds over process and temperature. The figures come from the
trim bench with the extracted core, CI run of 62b1cc2.

======================== ========= ========= ========= ========= ==============
Figure                   tt        ss_hot    ss_cold   ff_cold   Limit
======================== ========= ========= ========= ========= ==============
Largest step (mV)        0.7975    0.7965    0.7977    0.7999    at most 0.8
Range from zero (mV)     25.046    25.046    25.007    25.058    at least 25
======================== ========= ========= ========= ========= ==============

At ff, 105 C and 3.0 V the step is 0.7993 mV and the range 25.141 mV (trim bench, extracted
core, run outside CI). The window holds at nominal matching: over the 20 mismatch samples at tt
the LSB at the centre spreads by 3.3% sigma (trimdac block bench, schematic core, run outside
CI), which the design notes break down. The residual offsets above hold over the same samples.

The comparator is a StrongARM latch that reads XP against VREF. Its offset and decision time
come from its block bench (comp_blk, schematic, CI run of 62b1cc2). During the search the
error current integrates on CAVG for five clock cycles (T = 500 ns), so the comparator offset
is divided at the input by the integrator gain G1·gmS·T/CAVG. The gain below is computed from
the model bench's parameters at each corner (model notes, CI run of 62b1cc2).

=============================== ========= ========= ========= =========
Figure                          tt        ss_hot    ss_cold   ff_cold
=============================== ========= ========= ========= =========
Offset (mV)                     1.281     1.100     1.116     1.468
Hysteresis (mV)                 0.152     0.053     0.153     0.051
Decision time (ns)              3.12      4.62      3.24      2.19
Supply current (uA)             8.87      7.85      7.59      10.55
Integrator gain                 17.5      14.0      15.5      22.5
Offset at the input (mV)        0.073     0.079     0.072     0.065
=============================== ========= ========= ========= =========

Calibration, noise, power and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

============================== ========================================== ================
Figure                         Value                                      Limit
============================== ========================================== ================
Calibration time               87 cycles of 10 MHz at every corner        at most 96
Input-referred noise at 1 MHz  26.21 nV/rtHz at ss_hot, mid code          at most 30
Noise at the end codes         26.88 nV/rtHz at ss_hot, worst of four      at most 30
Supply power                   3.67 mW at tt, 3.3 V, 27 C                 at most 4 mW
Bias start-up, bias alone      1.40 (ff_cold) to 1.94 us (ss_hot)         at most 10 us
Bias start-up from zero        3.65 (ff_cold) to 6.35 us (ss_hot)         at most 10 us
Bias loop gain                 0.589 to 0.602                             at most 0.9
Reference settling             21.3 (ff_cold) to 81.0 us (ss_hot)         at most 100 us
============================== ========================================== ================

The noise figure is a .noise estimate with the steering held in state A and both trims at the
mid code, and at codes 0 and 63 of each DAC in its own state with the input at the code's null,
because ngspice has no periodic noise analysis and its devices are silent in a
transient. The power is the larger of the calibration and the normal operation with a 200 mV,
10 MHz input, from a transient. The bias start-up from zero is the worst of four power-ups of
the analog top, with VDD, VDDD and VREF rising together in 1.5, 2 and 2.5 us with the logic in
reset and in 1 us with the lines as after a calibration. The reference settling is the time
after a 1 us power-up from zero until the output rests within 0.1 mV, so reset must be
released later than that. Noise, calibration, power and the loop gain are from the CI run of
62b1cc2 (noise, calibration and power with the extracted core, bias on its schematic). Both
start-up figures and the reference settling are from the CI run of 9b4dec3 (the bias alone on
its schematic, the analog top with the extracted core).

Model
~~~~~

A real-number SystemVerilog model of the analog path (model/blurt_model.sv, described in the
model notes) takes its gm, pole, Req and offset parameters from block decks at each corner. The
model bench runs those decks, the model after its own calibration and the whole circuit at
200 mV and 10 MHz in one command (`signoff sim signoff/blurt.toml model --corner C`, extracted
core, CI run of 62b1cc2).

======================== ========= ========= ========= ========= ==============
Figure                   tt        ss_hot    ss_cold   ff_cold   Limit
======================== ========= ========= ========= ========= ==============
ρDC, model               1.0113    1.0128    0.9958    1.0094
ρDC, whole circuit       1.0138    1.0056    1.0067    1.0129
Difference               0.0025    0.0071    0.0109    0.0034    at most 0.02
======================== ========= ========= ========= ========= ==============

Calibration logic
~~~~~~~~~~~~~~~~~

The calibration logic (rtl/blurt_cal.sv) is checked by a self-checking testbench around the
model, with offsets across the whole trim range and beyond it in both states, resets in the
middle of a search, and the hold after DONE. It passes all 226 checks of its 37 cases, and a
reset test in Icarus finds no unknown output in 481 samples (CI run of 62b1cc2). Routed in the kit's standard cells by the stock OpenROAD flow, it has 200 cells
(30 flip-flops) and 3016 um² of cell area. With a 5% derate the setup slack at 10 MHz is 78.3
ns (slow Liberty, 1.08 V, 125 C) and 79.2 ns (fast, 1.32 V, -40 C), the hold slack 0.388 ns
and 0.132 ns, and the router reports no violation (CI run of 62b1cc2). The flow estimates 19.9 uW (slow) to 30.0 uW (fast) at its default switching
activity, which adds under 1% to the supply power.

Curves
------

ρDC against amplitude at 2 and 10 MHz for every corner, and against frequency at 200 mV, from
the model (model bench runs of the CI run of 62b1cc2, through scripts/model_records.py). The
model is within 0.011 of the whole circuit
at 200 mV and 10 MHz, and reads up to 0.06 high against it at 20 mV and 10 MHz, so the small
amplitudes at 10 MHz are a rough record.

.. image:: model_records.png

The calibration search on the model at tt, with 10 mV of offset in state A and -6 mV in state B
(`make search-plot`). Each decision resets CAVG, integrates the error for five cycles and
strobes the comparator; the searches end on codes 19 and 24.

.. image:: search.png

The drawn core, blurt_core (132.0 um by 136.8 um):

.. image:: layout.png

Open items
----------

These figures are missed and are listed in the project's pending list with their attempts in the
failure notes: two of the project's own rows on the core (sink headroom at ss_hot, 24 mV against
100, and Req's curvature, -0.61% to +0.55% against 0.5%), the same sinks at ff, 105 C and 3.0 V,
and the stretch row at 20 mV and 10 MHz. At ff, 105 C and 3.0 V with slow passives the main row
fails as well, since ρDC at 200 mV and 10 MHz falls below its 0.93 limit after calibration. Two
findings of the design review also stay open after their attempts: G1 is not a ratio of devices
alone, and the gain falls with amplitude as both input pairs compress (G1·G2 and the 200 mV
figures above include both).
