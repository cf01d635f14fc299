// Copied by scripts/model_records.py from the model bench's run (2026-12-26, CI run of commit 62b1cc2).
// Written by scripts/model_bench.py from the block decks at ss_hot.
`define BLURT_MODEL_PARAMS #( \
    .gmF(2.779675e-04), \
    .Req(6.154570e+03), \
    .gmS(1.812473e-04), \
    .RL(3.618340e+03), \
    .CAVG(1.107240e-11), \
    .tau_m(1.014330e-09), \
    .vsat_f(5.694995e-01), \
    .vsat_s(8.634054e-01), \
    .i_rest(3.249618e-09), \
    .q_dead(7.149754e-14), \
    .offset_a(-2.664153e-03), \
    .offset_b(2.662574e-03), \
    .offset_xp(1.182532e-03), \
    .lsb_a(8.110010e-04), \
    .lsb_b(8.110010e-04), \
    .comp_offset(1.050500e-03))
