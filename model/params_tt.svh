// Copied by scripts/model_records.py from the model bench's run (2026-12-25, runs of commit 59cae9b).
// Written by scripts/model_bench.py from the block decks at tt.
`define BLURT_MODEL_PARAMS #( \
    .gmF(3.228129e-04), \
    .Req(5.313370e+03), \
    .gmS(2.052835e-04), \
    .RL(3.232840e+03), \
    .CAVG(1.006850e-11), \
    .tau_m(8.370680e-10), \
    .vsat_f(4.214898e-01), \
    .vsat_s(6.931599e-01), \
    .i_rest(1.882045e-09), \
    .q_dead(5.608529e-14), \
    .offset_a(-2.362024e-03), \
    .offset_b(2.360872e-03), \
    .offset_xp(2.158891e-03), \
    .lsb_a(7.965948e-04), \
    .lsb_b(7.965948e-04), \
    .comp_offset(1.281000e-03))
