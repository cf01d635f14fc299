.. Written by scripts/model_records.py from the model bench's runs at every corner, as `make model-records`
.. runs them (2026-12-25, runs of commit bb594fa); do not edit.

Agreement with the whole circuit
--------------------------------

The model bench's own figures at each corner (extracted core, whole circuit against the model,
200 mV peak at 10 MHz after calibration). A miss is marked where the error passes 0.02.

======= ========= =========== =========
Corner  rho_model rho_circuit rho_error
======= ========= =========== =========
tt      1.0103    1.0132      0.0029
ss_hot  1.0107    1.0032      0.0076
ss_cold 1.0001    1.0052      0.0051
ff_cold 1.0089    1.0134      0.0044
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
tt      1.88        56.1        -2.362        +2.361        +2.159         0.7974   +1.281
ss_hot  3.25        70.4        -1.880        +1.879        +0.240         0.8124   +1.050
ss_cold 1.75        46.4        -1.571        +1.570        +0.660         0.7857   +1.015
ff_cold 1.09        42.8        -2.968        +2.967        +2.881         0.7882   +1.518
======= =========== =========== ============= ============= ============== ======== ================

Ratio against amplitude
-----------------------

DC transfer ratio of the model after its own calibration. A miss is marked against the
specification's limits where they apply (0.93 to 1.05 at 200 mV and 10 MHz, 0.90 at 20 mV
and 2 MHz).

======= === ====== ====== ====== ====== ====== ====== ======
Corner  MHz 5 mV   10 mV  20 mV  50 mV  100 mV 200 mV 350 mV
======= === ====== ====== ====== ====== ====== ====== ======
tt      2   1.0757 1.0932 1.1114 1.1202 1.1049 1.0348 0.8940
tt      10  0.6799 0.5966 0.8631 1.0210 1.0554 1.0103 0.8804
ss_hot  2   0.7141 0.9156 1.0167 1.0743 1.0822 1.0459 0.9491
ss_hot  10  0.0795 0.2032 0.6604 0.9319 1.0111 1.0107 0.9294
ss_cold 2   1.1244 1.1635 1.1817 1.1818 1.1458 1.0223 0.8219
ss_cold 10  0.2101 0.7061 0.9531 1.0905 1.1004 1.0001 0.8097
ff_cold 2   1.2029 1.1571 1.1563 1.1547 1.1271 1.0255 0.8467
ff_cold 10  0.9059 0.8209 0.9882 1.0876 1.0936 1.0089 0.8375
======= === ====== ====== ====== ====== ====== ====== ======

Ratio against frequency
-----------------------

DC transfer ratio of the model at 200 mV peak.

======= ======= ====== ====== ====== ====== ======
Corner  0.5 MHz 1 MHz  2 MHz  5 MHz  10 MHz 20 MHz
======= ======= ====== ====== ====== ====== ======
tt      1.0394  1.0379 1.0348 1.0255 1.0103 0.9805
ss_hot  1.0526  1.0504 1.0459 1.0327 1.0107 0.9677
ss_cold 1.0266  1.0252 1.0223 1.0139 1.0001 0.9735
ff_cold 1.0286  1.0276 1.0255 1.0192 1.0089 0.9889
======= ======= ====== ====== ====== ====== ======

Calibration over a spread of offsets
------------------------------------

The model's offset is set to +x in state A and -x in state B (inputs that null XP at mid
code), and its own calibration runs. The residual is the input that still nulls XP after it,
and a miss is marked where it passes the specification's 1.5 mV.

======= ====== ====== ====== =============== =============== ======
Corner  x (mV) Code A Code B Residual A (mV) Residual B (mV) Result
======= ====== ====== ====== =============== =============== ======
tt      -30    63     63     -4.882          +4.882          miss
tt      -25    63     63     +0.118          -0.118          met
tt      -20    56     56     -0.464          +0.464          met
tt      -10    44     44     -0.032          +0.032          met
tt      -5     38     38     +0.183          -0.183          met
tt      -2     34     34     -0.006          +0.006          met
tt      +0     31     31     -0.399          +0.399          met
tt      +2     29     29     +0.006          -0.006          met
tt      +5     25     25     -0.183          +0.183          met
tt      +10    19     19     +0.032          -0.032          met
tt      +20    6      6      -0.334          +0.334          met
tt      +25    0      0      -0.118          +0.118          met
tt      +30    0      0      +4.882          -4.882          miss
ss_hot  -30    63     63     -4.409          +4.409          miss
ss_hot  -25    62     62     -0.222          +0.222          met
ss_hot  -20    56     56     -0.096          +0.096          met
ss_hot  -10    44     44     +0.155          -0.155          met
ss_hot  -5     38     38     +0.281          -0.281          met
ss_hot  -2     34     34     +0.031          -0.031          met
ss_hot  +0     31     31     -0.406          +0.406          met
ss_hot  +2     29     29     -0.031          +0.031          met
ss_hot  +5     25     25     -0.281          +0.281          met
ss_hot  +10    19     19     -0.155          +0.155          met
ss_hot  +20    7      7      +0.096          -0.096          met
ss_hot  +25    1      1      +0.222          -0.222          met
ss_hot  +30    0      0      +4.409          -4.409          miss
ss_cold -30    63     63     -5.249          +5.249          miss
ss_cold -25    63     63     -0.249          +0.249          met
ss_cold -20    57     57     +0.037          -0.037          met
ss_cold -10    44     44     -0.178          +0.178          met
ss_cold -5     38     38     +0.107          -0.107          met
ss_cold -2     34     34     -0.036          +0.036          met
ss_cold +0     31     31     -0.393          +0.393          met
ss_cold +2     29     29     +0.036          -0.036          met
ss_cold +5     25     25     -0.107          +0.107          met
ss_cold +10    19     19     +0.178          -0.178          met
ss_cold +20    6      6      -0.037          +0.037          met
ss_cold +25    0      0      +0.249          -0.249          met
ss_cold +30    0      0      +5.249          -5.249          miss
ff_cold -30    63     63     -5.172          +5.172          miss
ff_cold -25    63     63     -0.172          +0.172          met
ff_cold -20    57     57     +0.099          -0.099          met
ff_cold -10    44     44     -0.148          +0.148          met
ff_cold -5     38     38     +0.123          -0.123          met
ff_cold -2     34     34     -0.030          +0.030          met
ff_cold +0     31     31     -0.394          +0.394          met
ff_cold +2     29     29     +0.030          -0.030          met
ff_cold +5     25     25     -0.123          +0.123          met
ff_cold +10    19     19     +0.148          -0.148          met
ff_cold +20    6      6      -0.099          +0.099          met
ff_cold +25    0      0      +0.172          -0.172          met
ff_cold +30    0      0      +5.172          -5.172          miss
======= ====== ====== ====== =============== =============== ======

.. image:: model_records.png
