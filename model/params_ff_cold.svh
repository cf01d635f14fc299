// Copied by scripts/model_records.py from the model bench's run (2026-12-26, CI run of commit 62b1cc2).
// Written by scripts/model_bench.py from the block decks at ff_cold.
`define BLURT_MODEL_PARAMS #( \
    .gmF(3.751258e-04), \
    .Req(4.602580e+03), \
    .gmS(2.360860e-04), \
    .RL(2.878770e+03), \
    .CAVG(9.066750e-12), \
    .tau_m(7.078530e-10), \
    .vsat_f(3.331715e-01), \
    .vsat_s(5.843703e-01), \
    .i_rest(1.086347e-09), \
    .q_dead(4.279317e-14), \
    .offset_a(-3.005339e-03), \
    .offset_b(3.004112e-03), \
    .offset_xp(2.922458e-03), \
    .lsb_a(7.874210e-04), \
    .lsb_b(7.874210e-04), \
    .comp_offset(1.518000e-03))
