// Copied by scripts/model_records.py from the model bench's run (2026-12-25, runs of commit 59cae9b).
// Written by scripts/model_bench.py from the block decks at ss_cold.
`define BLURT_MODEL_PARAMS #( \
    .gmF(3.067915e-04), \
    .Req(5.711540e+03), \
    .gmS(1.954697e-04), \
    .RL(3.515550e+03), \
    .CAVG(1.106330e-11), \
    .tau_m(9.167770e-10), \
    .vsat_f(3.039222e-01), \
    .vsat_s(5.255564e-01), \
    .i_rest(1.750841e-09), \
    .q_dead(4.641972e-14), \
    .offset_a(-1.570604e-03), \
    .offset_b(1.569956e-03), \
    .offset_xp(6.595167e-04), \
    .lsb_a(7.849528e-04), \
    .lsb_b(7.849528e-04), \
    .comp_offset(1.015500e-03))
