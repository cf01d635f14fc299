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

The figures below come from the `signoff run` of `.ci/run` on a clean clone of commit 9b4dec3 on
2026-12-26. In that run blurt_core is its extracted layout (capacitance only) in every bench,
and every other block is its schematic. The offset rows are over the 20 fixed-seed mismatch
samples at tt, and every other row is at tt, ss_hot, ss_cold and ff_cold with nominal matching,
but for the rows that name their corners. signoff/pending lists every row that is not met and
every part not built yet. The datasheet (doc/datasheet.rst) gives each figure per corner.

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| rho_200m_10M | 0.93 to 1.05 | 1.006 to 1.014 | extracted core | met |
| core_rho_200m_10M (blurt_core.toml) | 0.93 to 1.05 | 1.006 to 1.014 | extracted core | met |
| rho_20m_2M | at least 0.90 | 0.984 to 1.158 | extracted core | met |
| rho_20m_10M_stretch | at least 0.95 (stretch) | 0.612 to 0.949 | extracted core | missed, gates nothing |
| offset_residual_a | within 1.5 mV | -0.83 to +0.91 mV | extracted core | met |
| offset_residual_b | within 1.5 mV | -0.80 to +0.52 mV | extracted core | met |
| offset_precal_a, _b | reported (sigma) | 3.53 mV, 3.77 mV | extracted core | reported |
| trim_step | at most 0.8 mV | 0.7965 to 0.7999 mV | extracted core | met |
| trim_range | at least 25 mV | 25.007 to 25.058 mV | extracted core | met |
| noise_1M | at most 30 nV/rtHz | 26.21 nV/rtHz | extracted core | met |
| cal_cycles | at most 96 | 87 | extracted core | met |
| power_tt | at most 4 mW | 3.67 mW | extracted core | met |
| bias_startup | at most 10 us | 1.40 to 1.94 us | schematic | met |
| bias_loop_gain | at most 0.9 | 0.589 to 0.602 | schematic | met |
| model_rho_200m_10M | within 0.02 | 0.0025 to 0.0109 | model against the extracted core | met |
| fsm_bench, fsm_reset | 0 | 0 failures in 226 checks, 0 unknowns in 481 samples | RTL around the model, Icarus | met |
| flow_* | slack at least 0, no violations | setup 78.3 / 79.2 ns, hold 0.388 / 0.132 ns (slow / fast), 0 violations | routed logic, the flow's own extraction | met |

The project's own rows, from the same run:

| Row | Limit | Figure | Status |
|---|---|---|---|
| state_a_offset_nominal, state_b_offset_nominal | within 1.5 mV | -0.55 to +0.63 mV | met |
| model_agreement_ss_hot | within 0.02 | 0.0071 | met |
| g1g2_band | 1.03 to 1.28 | 1.120 to 1.173 | met |
| m_headroom | at least 100 mV | 229 to 355 mV | met |
| gms_headroom | at least 100 mV | 117 to 171 mV | met |
| sink_headroom | at least 100 mV | 24 mV at ss_hot, 161 to 362 mV elsewhere | missed at ss_hot |
| req_curvature | within 0.5% | -0.61% (ss_cold) to +0.55% (tt) | missed at tt and ss_cold |
| steer_rest_current | at most 100 nA | 0.7 to 3.1 nA | met |
| idle_at_peak | at most 100 nA | 0.1 to 57.5 nA | met |
| idle_output_null_shift | within 23 nA | -8.4 to -5.8 nA | met |
| noise_1M_end_codes | at most 30 nV/rtHz | 26.88 nV/rtHz at ss_hot | met |
| shifter and comparator excursions beyond a rail | at most 100 mV | 32 to 66 mV | met |
| ref_settle | at most 100 us | 21.3 to 81.0 us | met |
| powerup_bias_settle | at most 10 us | 3.65 to 6.35 us | met |
| rho_200m_10M_powerup (ss_cold) | 0.93 to 1.05 | 1.0066 | met |

That run ended SIGNOFF OPEN for blurt.toml (only the two missed project rows above fail, both
on the pending list) and SIGNOFF PASS for blurt_core.toml, and took 2475 s (41 minutes) on 8
cores: 37 minutes for the rows of blurt.toml and 3.9 for its three planted faults. The
power-up benches added most of the ten minutes over the run of 62b1cc2, and rect_powerup, the
longest single run, started last. With the power-up rows first among the project's rows, the
clean-clone run of f56186a gave the same figures in 2212 s (37 minutes), and the CI time stays
on the pending list.
core_blk prints G1, G2, the dead band and Req at every corner. The design notes give the trim
DAC's corners and mismatch, the crossing-corner record, the calibration testbench, the routed
logic and the whole-circuit benches. The model notes give the model's agreement with the whole
circuit at every corner and its records.

## Set-up on a fresh machine

The project needs the machine's EDA set-up: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog 13 for the calibration logic in d_cosim, a `python3` with NumPy and
pytest for the tests and the benches' scripts (`.ci/run` installs Debian's), and `signoff`, the
sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole rectifier at tt after its own calibration, printing the DC transfer ratio at
200 mV and 10 MHz (about two minutes):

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
| scripts/trim_bench.py | the trim bench: both DACs' code sweeps side by side at one corner |
| scripts/model_records.py | model records over amplitude, frequency and offsets (`make model-records`) |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| layout/ | Magic scripts of the drawn cells, with the layout notes |
| tests/ | tests of the scripts and of the drawn core, their generated cases, the planted faults, and the calibration testbench (tests/fsm) |
| doc/ | datasheet, design notes, design review, failure notes, amplitude sweep, model notes |
