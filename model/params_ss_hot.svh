// Copied by scripts/model_records.py from the model bench's run (2026-12-25, runs of commit 59cae9b).
// Written by scripts/model_bench.py from the block decks at ss_hot.
`define BLURT_MODEL_PARAMS #( \
    .gmF(2.777650e-04), \
    .Req(6.154250e+03), \
    .gmS(1.810028e-04), \
    .RL(3.618340e+03), \
    .CAVG(1.107240e-11), \
    .tau_m(1.012090e-09), \
    .vsat_f(5.729576e-01), \
    .vsat_s(8.565149e-01), \
    .i_rest(3.249787e-09), \
    .q_dead(7.042993e-14), \
    .offset_a(-1.879672e-03), \
    .offset_b(1.878556e-03), \
    .offset_xp(2.404180e-04), \
    .lsb_a(8.115797e-04), \
    .lsb_b(8.115797e-04), \
    .comp_offset(1.050500e-03))
