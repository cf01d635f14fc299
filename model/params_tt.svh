// Copied by scripts/model_records.py from the model bench's run (2026-12-26, CI run of commit 62b1cc2).
// Written by scripts/model_bench.py from the block decks at tt.
`define BLURT_MODEL_PARAMS #( \
    .gmF(3.228241e-04), \
    .Req(5.313550e+03), \
    .gmS(2.054007e-04), \
    .RL(3.232840e+03), \
    .CAVG(1.006850e-11), \
    .tau_m(8.398010e-10), \
    .vsat_f(4.213735e-01), \
    .vsat_s(6.933915e-01), \
    .i_rest(1.881981e-09), \
    .q_dead(5.608763e-14), \
    .offset_a(-2.403339e-03), \
    .offset_b(2.402165e-03), \
    .offset_xp(2.209222e-03), \
    .lsb_a(7.965790e-04), \
    .lsb_b(7.965790e-04), \
    .comp_offset(1.281000e-03))
