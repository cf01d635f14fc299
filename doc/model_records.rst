.. Written by scripts/model_records.py from the model bench's runs at every corner, as `make model-records`
.. runs them (2026-12-26, CI run of commit 62b1cc2); do not edit.

Agreement with the whole circuit
--------------------------------

The model bench's own figures at each corner (extracted core, whole circuit against the model,
200 mV peak at 10 MHz after calibration). A miss is marked where the error passes 0.02.

======= ========= =========== =========
Corner  rho_model rho_circuit rho_error
======= ========= =========== =========
tt      1.0113    1.0138      0.0025
ss_hot  1.0128    1.0056      0.0071
ss_cold 0.9958    1.0067      0.0109
ff_cold 1.0094    1.0129      0.0034
======= ========= =========== =========

Parameters
----------

The parameters that the model bench took from the block decks at each corner, as committed in
model/params_<corner>.svh.

======= ======== ========== ===== ======== ========= ===== ========== ========== ========== =========
Corner  gmF (uS) Req (kOhm) G1    gmS (uS) RL (kOhm) G2    vsat_f (V) vsat_s (V) tau_m (ns) CAVG (pF)
======= ======== ========== ===== ======== ========= ===== ========== ========== ========== =========
tt      322.8    5.314      1.715 205.4    3.233     0.664 0.421      0.693      0.84       10.07
ss_hot  278.0    6.155      1.711 181.2    3.618     0.656 0.569      0.863      1.01       11.07
ss_cold 306.8    5.712      1.752 195.5    3.516     0.687 0.304      0.525      0.92       11.06
ff_cold 375.1    4.603      1.727 236.1    2.879     0.680 0.333      0.584      0.71       9.07
======= ======== ========== ===== ======== ========= ===== ========== ========== ========== =========

======= =========== =========== ============= ============= ============== ======== ================
Corner  i_rest (nA) q_dead (fC) offset_a (mV) offset_b (mV) offset_xp (mV) LSB (mV) comp_offset (mV)
======= =========== =========== ============= ============= ============== ======== ================
tt      1.88        56.1        -2.403        +2.402        +2.209         0.7966   +1.281
ss_hot  3.25        71.5        -2.664        +2.663        +1.183         0.8110   +1.050
ss_cold 0.88        46.5        -1.762        +1.762        +0.901         0.7849   +1.015
ff_cold 1.09        42.8        -3.005        +3.004        +2.922         0.7874   +1.518
======= =========== =========== ============= ============= ============== ======== ================

Ratio against amplitude
-----------------------

DC transfer ratio of the model after its own calibration. A miss is marked against the
specification's limits where they apply (0.93 to 1.05 at 200 mV and 10 MHz, 0.90 at 20 mV
and 2 MHz).

======= === ====== ====== ====== ====== ====== ====== ======
Corner  MHz 5 mV   10 mV  20 mV  50 mV  100 mV 200 mV 350 mV
======= === ====== ====== ====== ====== ====== ====== ======
tt      2   1.0919 1.1016 1.1160 1.1225 1.1063 1.0358 0.8948
tt      10  0.6957 0.6047 0.8676 1.0232 1.0568 1.0113 0.8812
ss_hot  2   0.7334 0.9187 1.0176 1.0758 1.0842 1.0485 0.9520
ss_hot  10  0.3750 0.1947 0.6553 0.9310 1.0120 1.0128 0.9320
ss_cold 2   0.9214 1.0570 1.1275 1.1603 1.1357 1.0181 0.8201
ss_cold 10  0.2840 0.5988 0.8985 1.0689 1.0902 0.9958 0.8078
ff_cold 2   1.2172 1.1646 1.1602 1.1564 1.1280 1.0259 0.8469
ff_cold 10  0.9189 0.8283 0.9921 1.0893 1.0945 1.0094 0.8377
======= === ====== ====== ====== ====== ====== ====== ======

Ratio against frequency
-----------------------

DC transfer ratio of the model at 200 mV peak.

======= ======= ====== ====== ====== ====== ======
Corner  0.5 MHz 1 MHz  2 MHz  5 MHz  10 MHz 20 MHz
======= ======= ====== ====== ====== ====== ======
tt      1.0405  1.0389 1.0358 1.0266 1.0113 0.9815
ss_hot  1.0553  1.0531 1.0485 1.0350 1.0128 0.9689
ss_cold 1.0224  1.0209 1.0181 1.0096 0.9958 0.9693
ff_cold 1.0291  1.0280 1.0259 1.0197 1.0094 0.9893
======= ======= ====== ====== ====== ====== ======

Calibration over a spread of offsets
------------------------------------

The model's offset is set to +x in state A and -x in state B (inputs that null XP at mid
code), and its own calibration runs. The residual is the input that still nulls XP after it,
and a miss is marked where it passes the specification's 1.5 mV.

======= ====== ====== ====== =============== =============== ======
Corner  x (mV) Code A Code B Residual A (mV) Residual B (mV) Result
======= ====== ====== ====== =============== =============== ======
tt      -30    63     63     -4.908          +4.908          miss
tt      -25    63     63     +0.092          -0.092          met
tt      -20    57     57     +0.313          -0.313          met
tt      -10    44     44     -0.043          +0.043          met
tt      -5     38     38     +0.178          -0.178          met
tt      -2     34     34     -0.009          +0.009          met
tt      +0     31     31     -0.398          +0.398          met
tt      +2     29     29     +0.009          -0.009          met
tt      +5     25     25     -0.178          +0.178          met
tt      +10    19     19     +0.043          -0.043          met
tt      +20    6      6      -0.313          +0.313          met
tt      +25    0      0      -0.092          +0.092          met
tt      +30    0      0      +4.908          -4.908          miss
ss_hot  -30    63     63     -4.453          +4.453          miss
ss_hot  -25    62     62     -0.264          +0.264          met
ss_hot  -20    56     56     -0.130          +0.130          met
ss_hot  -10    44     44     +0.138          -0.138          met
ss_hot  -5     38     38     +0.272          -0.272          met
ss_hot  -2     34     34     +0.028          -0.028          met
ss_hot  +0     31     31     -0.406          +0.406          met
ss_hot  +2     29     29     -0.028          +0.028          met
ss_hot  +5     25     25     -0.272          +0.272          met
ss_hot  +10    19     19     -0.138          +0.138          met
ss_hot  +20    7      7      +0.130          -0.130          met
ss_hot  +25    1      1      +0.264          -0.264          met
ss_hot  +30    0      0      +4.453          -4.453          miss
ss_cold -30    63     63     -5.275          +5.275          miss
ss_cold -25    63     63     -0.275          +0.275          met
ss_cold -20    57     57     +0.015          -0.015          met
ss_cold -10    44     44     -0.189          +0.189          met
ss_cold -5     38     38     +0.102          -0.102          met
ss_cold -2     34     34     -0.038          +0.038          met
ss_cold +0     31     31     -0.392          +0.392          met
ss_cold +2     29     29     +0.038          -0.038          met
ss_cold +5     25     25     -0.102          +0.102          met
ss_cold +10    19     19     +0.189          -0.189          met
ss_cold +20    6      6      -0.015          +0.015          met
ss_cold +25    0      0      +0.275          -0.275          met
ss_cold +30    0      0      +5.275          -5.275          miss
ff_cold -30    63     63     -5.196          +5.196          miss
ff_cold -25    63     63     -0.196          +0.196          met
ff_cold -20    57     57     +0.079          -0.079          met
ff_cold -10    44     44     -0.157          +0.157          met
ff_cold -5     38     38     +0.118          -0.118          met
ff_cold -2     34     34     -0.031          +0.031          met
ff_cold +0     31     31     -0.394          +0.394          met
ff_cold +2     29     29     +0.031          -0.031          met
ff_cold +5     25     25     -0.118          +0.118          met
ff_cold +10    19     19     +0.157          -0.157          met
ff_cold +20    6      6      -0.079          +0.079          met
ff_cold +25    0      0      +0.196          -0.196          met
ff_cold +30    0      0      +5.196          -5.196          miss
======= ====== ====== ====== =============== =============== ======

.. image:: model_records.png
