# BLURT

BLURT is a self-calibrating precision full-wave rectifier IP for the ripple and AC-amplitude
monitor of a power-management chip, on IHP SG13G2 with sg13_hv MOS only (3.0 to 3.6 V,
-40 to 105 C). It is an MVDTA rectifier: an Arbel-Goldminz transconductor gmF steers its two
outputs through common-gate NMOS devices into a MOS resistor Req, and a second stage gmS turns
the rectified voltage into output currents on an rppd load with a cmim averaging capacitor. A
start-up calibration searches two 6-bit trim codes, one for each half-wave, before the
rectifier is released. The DC transfer ratio (the output mean over 2A/π for a sine of peak A)
is held near one at a design gain of one.

```
 PINP ─┐         ┌──────────────── blurt_core ───────────────────┐
       ├ insw ── │ gmF (folded AG) ─ z ──┬─ steering 1 ─┐         │
 PINN ─┘         │   ▲ TRIMZ             └─ dump        ├── M ────┼── gmS ── XP ─┬─ RL ─ VREF
                 │   ▲ TRIMZC ─ zc ──────┬─ steering 2 ─┘         │   │          └─ CAVG
                 │                       └─ dump   Req, replica ─ MREF┘   XN (same load)
                 └───────────────────────────────────────────────┘
 trimdac A ─ TRIMZ   trimdac B ─ TRIMZC   bias (constant gm, rppd) ─ every block
 comp (StrongARM): XP against VREF ─ COMP ─ blurt_cal (SystemVerilog, VDDD) ─ 18 level shifters
```

The gmF core, its steering devices and Req are drawn (blurt_core, 132.0 um by 136.8 um), and
every other block is still a schematic. From the top, the picture shows the resistor array, the
VDD well, the output wells with the input pairs, the steering and Req row, and the three rows of
tail and sinks. The layout notes are in layout/README.md.

![Layout of blurt_core](doc/layout.png)

## Results

The figures below come from the `signoff run` of `.ci/run` on a clean clone of commit c99d8b8
on 2026-12-25, unless a row names another run. In that run blurt_core is
its extracted layout (capacitance only) in every bench, and every other block is its
schematic. The offset rows are over the 20 fixed-seed mismatch samples at tt, and every other
row is at tt, ss_hot, ss_cold and ff_cold with nominal matching. signoff/pending lists every row
that is not met and every part not built yet.

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| rho_200m_10M | 0.93 to 1.05 | 1.003 to 1.013 | extracted core | met |
| core_rho_200m_10M (blurt_core.toml) | 0.93 to 1.05 | 1.003 to 1.013 | extracted core | met |
| rho_20m_2M | at least 0.90 | 0.973 to 1.138 | extracted core | met |
| rho_20m_10M_stretch | at least 0.95 (stretch) | 0.60 to 0.94 | extracted core | missed, gates nothing |
| offset_residual_a | within 1.5 mV | -0.40 to +0.85 mV | extracted core | met |
| offset_residual_b | within 1.5 mV | -0.71 to +0.32 mV | extracted core | met |
| offset_precal_a, _b | reported (sigma) | 4.28 mV, 3.45 mV | extracted core | reported |
| trim_step | at most 0.8 mV | 0.797 to 0.799 mV (1) | extracted core | met at three corners |
| trim_range | at least 25 mV | 25.03 to 25.07 mV (1) | extracted core | met at three corners |
| noise_1M | at most 30 nV/rtHz | 29.27 nV/rtHz | extracted core | met |
| cal_cycles | at most 96 | 87 | extracted core | met |
| power_tt | at most 4 mW | 3.67 mW | extracted core | met |
| bias_startup | at most 10 us | 1.39 to 1.92 us | schematic | met |
| bias_loop_gain | at most 0.9 | 0.589 to 0.602 | schematic | met |
| model_rho_200m_10M (2) | within 0.02 | 0.003 to 0.008 | model against the extracted core | met |

(1) At tt, ss_hot and ss_cold, from the trim bench's logs of that run (step 0.798, 0.797 and
0.799 mV). At ff_cold that run fell back to ngspice's transient operating point at one code
and had not finished when this was written; the trim DAC's own run on the schematic core gives
0.799 mV and 25.09 mV there. Both rows are on the pending list until a run finishes there.

(2) Not from that CI run: from `signoff sim signoff/blurt.toml model` at the four corners, whose
figures and records are in the model notes (doc/model.rst).

The project's own rows, from the same CI run:

| Row | Limit | Figure | Status |
|---|---|---|---|
| state_a_offset_nominal, state_b_offset_nominal | within 1.5 mV | -0.37 to +0.49 mV | met |
| g1g2_band | 1.03 to 1.28 | 1.118 to 1.173 | met |
| m_headroom | at least 100 mV | 125 to 311 mV | met |
| sink_headroom | at least 100 mV | 24 mV at ss_hot, 162 to 362 mV elsewhere | missed at ss_hot |
| req_curvature | within 0.5% | -0.63% (ss_cold) to +0.57% (tt) | missed at tt and ss_cold |
| steer_rest_current | at most 100 nA | 1.4 to 3.4 nA | met |
| idle_at_peak | at most 100 nA | 0.1 to 57.7 nA | met |
| idle_output_null_shift | within 23 nA | -8.4 to -5.8 nA | met |
| shifter and comparator excursions beyond a rail | at most 100 mV | 32 to 66 mV | met |
| ref_settle | at most 100 us | 29.8 to 72.8 us, 143.8 us at ss_hot | missed at ss_hot |

core_blk prints G1, G2, the dead band and Req at every corner. The design notes give the trim
DAC's corners and mismatch, and the crossing-corner record. The model notes give the model's
agreement with the whole circuit at every corner and its records.

## Set-up on a fresh machine

The project needs the machine's EDA set-up: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog 13 for the calibration logic in d_cosim, and `signoff`, the
sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole rectifier at tt after its own calibration, printing the DC transfer ratio at
200 mV and 10 MHz (about three minutes):

    make && signoff sim signoff/blurt.toml rect_200m --corner tt

Run the tests, which is what `.ci/run` calls before it runs `signoff run` on every
configuration in `signoff/`:

    make test

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and blurt_afe, the analog top |
| rtl/blurt_cal.sv | calibration state machine |
| flow/ | OpenROAD flow of the calibration logic: script, design configuration and SDC |
| benches/ | ngspice decks, one for each row, and block benches |
| scripts/rho_dc.py | DC transfer ratio from a waveform, the post script of the rect benches |
| model/ | real-number model of the analog path, its rho testbench, and its parameters per corner |
| scripts/model_bench.py | the model bench: block decks, the model and the whole circuit at one corner |
| scripts/model_records.py | model records over amplitude, frequency and offsets (`make model-records`) |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| layout/ | Magic scripts of the drawn cells, with the layout notes |
| tests/ | tests of the scripts and of the drawn core, their generated cases, and the planted faults |
| doc/ | design notes, design review, failure notes, amplitude sweep, model notes |
