.. Written by scripts/model_records.py from the model bench's runs at every corner, as `make model-records`
.. runs them (2026-12-25, runs of commit 59cae9b); do not edit.

Agreement with the whole circuit
--------------------------------

The model bench's own figures at each corner (extracted core, whole circuit against the model,
200 mV peak at 10 MHz after calibration). A miss is marked where the error passes 0.02.

======= ========= =========== =========
Corner  rho_model rho_circuit rho_error
======= ========= =========== =========
tt      1.0103    1.0133      0.0029
ss_hot  1.0108    1.0032      0.0076
ss_cold 1.0001    1.0052      0.0051
ff_cold 1.0090    1.0134      0.0044
======= ========= =========== =========

Parameters
----------

The parameters that the model bench took from the block decks at each corner, as committed in
model/params_<corner>.svh.

======= ======== ========== ===== ======== ========= ===== ========== ========== ========== =========
Corner  gmF (uS) Req (kOhm) G1    gmS (uS) RL (kOhm) G2    vsat_f (V) vsat_s (V) tau_m (ns) CAVG (pF)
======= ======== ========== ===== ======== ========= ===== ========== ========== ========== =========
tt      322.8    5.313      1.715 205.3    3.233     0.664 0.421      0.693      0.84       10.07
ss_hot  277.8    6.154      1.709 181.0    3.618     0.655 0.573      0.857      1.01       11.07
ss_cold 306.8    5.712      1.752 195.5    3.516     0.687 0.304      0.526      0.92       11.06
ff_cold 375.1    4.602      1.727 236.0    2.879     0.679 0.333      0.585      0.71       9.07
======= ======== ========== ===== ======== ========= ===== ========== ========== ========== =========

======= =========== =========== ============= ============= ============== ======== ================
Corner  i_rest (nA) q_dead (fC) offset_a (mV) offset_b (mV) offset_xp (mV) LSB (mV) comp_offset (mV)
======= =========== =========== ============= ============= ============== ======== ================
tt      1.88        56.1        -2.362        +2.361        +2.159         0.7966   +1.281
ss_hot  3.25        70.4        -1.880        +1.879        +0.240         0.8116   +1.050
ss_cold 1.75        46.4        -1.571        +1.570        +0.660         0.7850   +1.015
ff_cold 1.09        42.8        -2.968        +2.967        +2.881         0.7874   +1.518
======= =========== =========== ============= ============= ============== ======== ================

Ratio against amplitude
-----------------------

DC transfer ratio of the model after its own calibration. A miss is marked against the
specification's limits where they apply (0.93 to 1.05 at 200 mV and 10 MHz, 0.90 at 20 mV
and 2 MHz).

======= === ====== ====== ====== ====== ====== ====== ======
Corner  MHz 5 mV   10 mV  20 mV  50 mV  100 mV 200 mV 350 mV
======= === ====== ====== ====== ====== ====== ====== ======
tt      2   1.0763 1.0935 1.1116 1.1203 1.1049 1.0348 0.8940
tt      10  0.6799 0.5969 0.8633 1.0211 1.0554 1.0103 0.8804
ss_hot  2   0.7147 0.9160 1.0169 1.0744 1.0822 1.0460 0.9491
ss_hot  10  0.0795 0.2036 0.6606 0.9320 1.0112 1.0108 0.9295
ss_cold 2   1.1249 1.1638 1.1818 1.1818 1.1458 1.0223 0.8219
ss_cold 10  0.2106 0.7063 0.9532 1.0905 1.1004 1.0001 0.8097
ff_cold 2   1.2036 1.1576 1.1565 1.1548 1.1271 1.0255 0.8467
ff_cold 10  0.9059 0.8214 0.9885 1.0877 1.0937 1.0090 0.8375
======= === ====== ====== ====== ====== ====== ====== ======

Ratio against frequency
-----------------------

DC transfer ratio of the model at 200 mV peak.

======= ======= ====== ====== ====== ====== ======
Corner  0.5 MHz 1 MHz  2 MHz  5 MHz  10 MHz 20 MHz
======= ======= ====== ====== ====== ====== ======
tt      1.0394  1.0379 1.0348 1.0255 1.0103 0.9805
ss_hot  1.0526  1.0504 1.0460 1.0327 1.0108 0.9677
ss_cold 1.0266  1.0252 1.0223 1.0139 1.0001 0.9736
ff_cold 1.0286  1.0276 1.0255 1.0192 1.0090 0.9889
======= ======= ====== ====== ====== ====== ======

Calibration over a spread of offsets
------------------------------------

The model's offset is set to +x in state A and -x in state B (inputs that null XP at mid
code), and its own calibration runs. The residual is the input that still nulls XP after it,
and a miss is marked where it passes the specification's 1.5 mV.

======= ====== ====== ====== =============== =============== ======
Corner  x (mV) Code A Code B Residual A (mV) Residual B (mV) Result
======= ====== ====== ====== =============== =============== ======
tt      -30    63     63     -4.907          +4.907          miss
tt      -25    63     63     +0.093          -0.093          met
tt      -20    57     57     +0.313          -0.313          met
tt      -10    44     44     -0.043          +0.043          met
tt      -5     38     38     +0.178          -0.178          met
tt      -2     34     34     -0.009          +0.009          met
tt      +0     31     31     -0.398          +0.398          met
tt      +2     29     29     +0.009          -0.009          met
tt      +5     25     25     -0.178          +0.178          met
tt      +10    19     19     +0.043          -0.043          met
tt      +20    6      6      -0.313          +0.313          met
tt      +25    0      0      -0.093          +0.093          met
tt      +30    0      0      +4.907          -4.907          miss
ss_hot  -30    63     63     -4.435          +4.435          miss
ss_hot  -25    62     62     -0.247          +0.247          met
ss_hot  -20    56     56     -0.116          +0.116          met
ss_hot  -10    44     44     +0.145          -0.145          met
ss_hot  -5     38     38     +0.275          -0.275          met
ss_hot  -2     34     34     +0.029          -0.029          met
ss_hot  +0     31     31     -0.406          +0.406          met
ss_hot  +2     29     29     -0.029          +0.029          met
ss_hot  +5     25     25     -0.275          +0.275          met
ss_hot  +10    19     19     -0.145          +0.145          met
ss_hot  +20    7      7      +0.116          -0.116          met
ss_hot  +25    1      1      +0.247          -0.247          met
ss_hot  +30    0      0      +4.435          -4.435          miss
ss_cold -30    63     63     -5.274          +5.274          miss
ss_cold -25    63     63     -0.274          +0.274          met
ss_cold -20    57     57     +0.016          -0.016          met
ss_cold -10    44     44     -0.188          +0.188          met
ss_cold -5     38     38     +0.102          -0.102          met
ss_cold -2     34     34     -0.038          +0.038          met
ss_cold +0     31     31     -0.392          +0.392          met
ss_cold +2     29     29     +0.038          -0.038          met
ss_cold +5     25     25     -0.102          +0.102          met
ss_cold +10    19     19     +0.188          -0.188          met
ss_cold +20    6      6      -0.016          +0.016          met
ss_cold +25    0      0      +0.274          -0.274          met
ss_cold +30    0      0      +5.274          -5.274          miss
ff_cold -30    63     63     -5.197          +5.197          miss
ff_cold -25    63     63     -0.197          +0.197          met
ff_cold -20    57     57     +0.079          -0.079          met
ff_cold -10    44     44     -0.158          +0.158          met
ff_cold -5     38     38     +0.118          -0.118          met
ff_cold -2     34     34     -0.032          +0.032          met
ff_cold +0     31     31     -0.394          +0.394          met
ff_cold +2     29     29     +0.032          -0.032          met
ff_cold +5     25     25     -0.118          +0.118          met
ff_cold +10    19     19     +0.158          -0.158          met
ff_cold +20    6      6      -0.079          +0.079          met
ff_cold +25    0      0      +0.197          -0.197          met
ff_cold +30    0      0      +5.197          -5.197          miss
======= ====== ====== ====== =============== =============== ======

.. image:: model_records.png
