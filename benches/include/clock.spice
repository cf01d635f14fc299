* Clock of the calibration FSM, for the decks that run it.
* The 10 MHz clock reaches the calibration logic alone, which runs in Icarus, so it is a digital
* clock with its first rising edge at tclk0. As an analog pulse it took a third of each run,
* because every edge restarts the time step where no analog node moves.
.param tclk=100n tclk0=25n
vclkc clkc 0 0.5
aclk clkc clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase={360*tclk0/tclk} rise_delay=1p fall_delay=1p)
