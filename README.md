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

The gmF core, its steering devices and Req are drawn (blurt_core, 132.6 um by 136.8 um), and
every other block is still a schematic. From the top, the picture shows the resistor array, the
VDD well, the output wells with the input pairs, the steering and Req row, and the three rows of
tail and sinks. The layout notes are in layout/README.md.

![Layout of blurt_core](doc/layout.png)

## Results

Every figure below but rho_200m_10M comes from the schematic, from
`signoff sim signoff/blurt.toml BENCH --corner CORNER` runs of this design on 2026-12-25 and
from the `signoff run` of `.ci/run` on a clean clone (1058 s in all), whose only failure outside
the pending list was a pending row for trim_range, met at every corner and since removed; the offset
figures are over the 20 fixed-seed mismatch samples at tt. rho_200m_10M comes from the
extracted core in `signoff run signoff/blurt_core.toml --only spec`, whose row
core_rho_200m_10M runs the same bench. signoff/pending lists every row that is not met.

| Row | Limit | Figure | Corner | Bench | Status |
|---|---|---|---|---|---|
| rho_200m_10M_tt | 0.93 to 1.05 | 0.980 | tt | rect_200m | met |
| rho_200m_10M | 0.93 to 1.05, extracted core | 0.940 to 0.999 | tt, ss_cold, ff_cold | rect_200m | met there, no settled value at ss_hot |
| rho_20m_2M | at least 0.90 | 1.056 | tt | rect_20m | met at tt, missed at ss_hot (0.48) |
| rho_20m_10M_stretch | at least 0.95 (stretch) | 0.973 | tt | rect_20m_10m | met at tt |
| offset_residual_a | within 1.5 mV | -0.92 to +0.89 mV in 18 samples | tt | offset | 2 samples out of trim range |
| offset_residual_b | within 1.5 mV | -0.42 to +0.36 mV in 18 samples | tt | offset | as above |
| offset_precal_a, _b | reported (sigma) | 8.3 mV, 5.5 mV | tt | offset | reported |
| trim_step | at most 0.8 mV | 0.7972 to 0.7993 mV | all four | trim | met |
| trim_range | at least 25 mV | 25.03 to 25.09 mV | all four | trim | met |
| noise_1M | at most 30 nV/rtHz | 73.2 nV/rtHz | ss_hot | noise | missed |
| cal_cycles | at most 96 | 87 | tt | cal | met |
| power_tt | at most 4 mW | 2.32 mW | tt | power | met |
| bias_startup | at most 10 us | 1.67 us | tt | startup | met |
| bias_loop_gain | at most 0.9 | 0.595 | tt | bias_loop | met |

The block bench core_blk gives G1 = 1.534, G2 = 0.698, a Req curvature of -0.04% over the
0.3 V swing of M and a dead band of 0.20 mV with the steering free, at tt. The amplitude sweep
is in the amplitude sweep notes. The model, the logic bench and flow are later parts, and their
rows stand on the pending list.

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
| benches/ | ngspice decks, one for each row, and block benches |
| scripts/rho_dc.py | DC transfer ratio from a waveform, the post script of the rect benches |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| layout/ | Magic scripts of the drawn cells, with the layout notes |
| tests/ | tests of the scripts and of the drawn core, their generated cases, and the planted faults |
| doc/ | design notes, design review, failure notes, amplitude sweep |
