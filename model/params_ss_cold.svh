// Copied by scripts/model_records.py from the model bench's run (2026-12-26, CI run of commit 62b1cc2).
// Written by scripts/model_bench.py from the block decks at ss_cold.
`define BLURT_MODEL_PARAMS #( \
    .gmF(3.068133e-04), \
    .Req(5.711780e+03), \
    .gmS(1.955070e-04), \
    .RL(3.515550e+03), \
    .CAVG(1.106330e-11), \
    .tau_m(9.193770e-10), \
    .vsat_f(3.039684e-01), \
    .vsat_s(5.251623e-01), \
    .i_rest(8.753839e-10), \
    .q_dead(4.646667e-14), \
    .offset_a(-1.762316e-03), \
    .offset_b(1.761593e-03), \
    .offset_xp(9.008847e-04), \
    .lsb_a(7.849074e-04), \
    .lsb_b(7.849074e-04), \
    .comp_offset(1.015500e-03))
