* Whole-circuit test rig: supplies, reference and reset from DC sources, with the input, the
* analog top and its loads of top.spice. The deck sets famp (differential peak), fsig and tsig
* (signal start), and drives the control lines, either from the FSM (fsm.spice) or from its
* own sources.

.param trel=0.5u

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE
vrefs vrefs 0 1.65
rref vrefs vref 100
cref vref 0 100p

* RESET
* reset is asserted at 2 ns because Icarus ignores a reset that is low from time zero
vrst rstn 0 pwl(0 {vddd} 2n {vddd} 2.2n 0 {trel} 0 {trel+200p} {vddd})

.include $ROOT/benches/include/top.spice
