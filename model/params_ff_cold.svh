// Copied by scripts/model_records.py from the model bench's run (2026-12-25, runs of commit 59cae9b).
// Written by scripts/model_bench.py from the block decks at ff_cold.
`define BLURT_MODEL_PARAMS #( \
    .gmF(3.751323e-04), \
    .Req(4.602460e+03), \
    .gmS(2.360341e-04), \
    .RL(2.878770e+03), \
    .CAVG(9.066750e-12), \
    .tau_m(7.053850e-10), \
    .vsat_f(3.331555e-01), \
    .vsat_s(5.850580e-01), \
    .i_rest(1.086376e-09), \
    .q_dead(4.279483e-14), \
    .offset_a(-2.968459e-03), \
    .offset_b(2.967233e-03), \
    .offset_xp(2.881052e-03), \
    .lsb_a(7.873949e-04), \
    .lsb_b(7.873949e-04), \
    .comp_offset(1.518000e-03))
