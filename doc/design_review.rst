Design review
=============

The plan was reviewed before design work by reviewers who read only the requirements and the
plan, and later changes to the architecture were reviewed in the same way. Each finding below
gives the case that failed, its severity, the fix and the bench or run of this project that
covers it. A finding whose cover belongs to a part not built yet names that part, and the part
stands on the pending list. Figures in the table are from the schematic, from
`signoff sim signoff/blurt.toml BENCH --corner tt` runs of the bench named beside them.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Self-steered NMOS devices start to conduct only once z has risen a body-raised threshold
       (about 1.1 V) above M. Through an output resistance of 0.1 to 1 MOhm that is a dead zone
       of 2 to 17 mV, and rho_20m_2M falls to 0.73 to 0.87. A search run with the steering
       device on and z at M nulls the current 0.75 to 0.9 V away from z's working level.
     - serious
     - Common-gate steering devices whose gates a replica holds at the edge of conduction, a
       PMOS dump for each output, cascoded gmF outputs, and a 1 uA pedestal through the active
       steering device during calibration, so z stays near its working level.
     - rect_20m (rho_20m_2M); core_blk prints the dead band with the steering free; offset
       runs in the pedestal state.
   * - R2
     - An idle output that runs to its rail recharges about 1.8 V at every crossing, 65 fC with
       36 fF at z, which is 2.5% at 200 mV and 10 MHz and 5.1% at 20 mV and 2 MHz.
     - moderate
     - The dump and the edge-biased steering device hold z within a narrow band through the
       crossing, so the dead charge is a few fC. The crossing allowances scale as f/A (2% and
       4%), and the drawn core must keep the same charge.
     - rect_200m and rect_20m on the schematic; the extracted core is a later part.
   * - R3
     - At ss_cold with 200 mV peak a self-steered z had to reach about 2.64 V, leaving 0.36 V
       below a 3.0 V supply, so no cascode fits.
     - serious
     - With common-gate steering z rests near 1.16 V. Every stack is to be rechecked at ss_cold
       with the substrate body effect, keeping 100 mV beyond saturation.
     - The ss_cold runs of every row (on the pending list until the corners are closed) and
       the crossing runs of each block.
   * - R4
     - Req of saturated NMOS compresses over the swing of M (14.6% for a lone diode at G1 = 2),
       and the cancelling pair needs a gate above VDD at ss_cold.
     - serious
     - G1 lowered to about 1.5, with M swinging 0.3 V peak at 200 mV. A follower at the diode's
       own current density cancels the square law, its gate from a diode stacked on MREF.
     - core_blk prints Req and its curvature over the 0.3 V swing (0.05% at tt), G1 and G2;
       rect_200m.
   * - R5
     - The rho budgets did not close (0.876 against 0.90 at 20 mV, 0.927 to 1.056 against 0.93
       to 1.05 at 200 mV) because fixed corners add linearly.
     - serious
     - G1·G2 held to a tight band, the crossing 2% and 4%, curvature 0.5%, systematic offset
       after the steering 0.19 mV.
     - core_blk (G1, G2 and their product at every corner); the three rho rows.
   * - R6
     - With the LSB tied to a supply-tracking VREF, a step held to 0.8 mV at 3.6 V leaves a
       range of 21 to 23 mV, and both trim rows need the LSB within 0.794 to 0.800 mV.
     - serious
     - VREF is a fixed 1.65 V from the host chip. The LSB comes from a scaled replica of the
       gmF input stage driven by an rppd fraction of VREF, centred at 0.797 mV.
     - trim (trim_step, trim_range) at every corner; trimdac block bench.
   * - R7
     - The offset budget covered 2.1 sigma, so over 20 samples one seed breaks the bound with
       about 52% probability, and the integrator gain falls at ss_hot.
     - moderate
     - Budget at 3 sigma. With two trims the error after the steering is nulled in each state
       (see case 1 below), which removes the 2E + e term of state B.
     - offset (residual and pre-calibration rows, 20 samples at tt).
   * - R8
     - At ff_cold the 3.3 V gate rating is exceeded by 0.3 V on every rail-to-rail gate.
     - moderate
     - The kit's IO cells run the same devices at 3.6 V at their fast corner. Devices that see
       the full supply use L of at least 0.6 um (NMOS) or 0.5 um (PMOS), and no node may
       overshoot a rail.
     - The rect benches print vdev_max, the spread of the rail-to-rail nodes, at every corner:
       3.87 V at tt and 4.20 V at ff_cold in CI, so the rule is not met yet (the up shifter's
       internal nodes and the comparator); the item stands on the pending list.
   * - R9
     - A full transient with four sweeps per mismatch sample, and the model at every corner,
       put CI near 50 minutes.
     - moderate
     - Each offset sample runs one calibration and its sweeps in one run, and a whole-circuit
       run must finish within 3 minutes on one thread. The plan's .dc sweeps after the
       calibration could not be used (see the failure notes): d_cosim's Icarus process cannot
       restart for a second analysis, so the sweeps are slow ramps in the same transient.
     - The wall time that .ci/run prints; each bench's run time in its log.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An Arbel-Goldminz stage puts the difference between its NMOS and PMOS tail currents into
       z and zc with the same sign. A single trim acts as an input offset, so nulling state A
       leaves twice the difference in state B. With 180 uA tails and gmF near 450 uS, 0.12 mV
       needs 0.03% matching between opposite-type mirrors, and 0.2% gives 2.4 mV at 3 sigma.
     - serious
     - Two trim DACs, one on the z output and one on the zc output, searched in state A and
       then in state B, 87 cycles in all. Each output carries the signal in one half-wave, so
       each code nulls its own path, including the error after the steering.
     - offset (residual_a and residual_b over 20 samples at tt) and the project row
       state_b_offset_nominal. The shortest run that shows the case is the offset bench at
       nominal matching: before calibration the two states sit at +0.82 and -0.71 mV, of
       opposite sign, so one code nulling state A would leave -1.53 mV in state B. With the two
       codes (33 and 33) the residuals are +0.018 and +0.002 mV. Over the first 20 mismatch
       samples the pre-calibration offsets reached +11.6 and -13.2 mV.

Review of the two-trim change
-----------------------------

The change from one trim to two trims with 7-cycle decisions was reviewed by a reviewer who read
the specification, the design notes, the core, the trim DAC, the analog top and the FSM, and
worked the cases by hand. It confirmed the sign of the trim and the comparator through the
circuit, the bit sequence of a worked search, the exit and the reset. It found these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In state A the idle output zc had only a 1 uA push and a dump that can only sink. An
       error of more than 1.1 uA sinking on zc pulls its NMOS cascode and fold sink out of
       saturation, TRIMZC falls by 0.2 to 0.4 V and moves the PMOS input current, about 1 to
       2.6 LSB that trim A absorbs and normal operation does not have.
     - serious
     - A full 10 uA unit of push into the idle output in each forced state.
     - core_blk prints the shift of the state-A null with trim B's current at -7 and +7 uA:
       -4.7 nA (0.02 LSB) at tt.
   * - C2
     - The search ends on the highest code that still reads too low, so it leaves up to one
       LSB of one sign. With the comparator offset over the integrator gain and the pedestal
       mismatch (about 41 nA sigma for 0.4u/4u devices) the worst stack reached 1.65 mV.
     - moderate
     - Half an LSB drawn from the forced output's trim node while CAL is high, so the search
       rounds; pedestals and their replica built from 2u/20u devices.
     - offset at nominal matching: codes 33 and 33, residual +0.018 and +0.002 mV; over 20
       samples in CI.
   * - C3
     - Step and range hold together only for an LSB of 0.794 to 0.800 mV. The reviewer took
       VREF as half of VDD, which it is not (it is a fixed 1.65 V), but the mismatch of the
       replica pair and its mirror (about 7% sigma of the LSB) would break the window on
       about half of the parts.
     - moderate
     - The trim rows are nominal rows and are run at every corner. The spread under mismatch
       is to be recorded with the corners, and a larger replica considered there.
     - trim at every corner; a mismatch run of the trim DAC with the corners.
   * - C4
     - Each bit of the DAC switches a sink off into triode, and node db (about 11 pF against
       32 uS) settles with a time constant of 0.35 to 0.5 us, so the code does not settle in
       the one reset cycle of a decision (estimate: about 1 LSB in the bit-4 decision).
     - moderate
     - Always-on cascoded PMOS bit sources steered between TRIM and VSS, with the fixed
       31.5 LSB moved to an NMOS sink, so no device leaves saturation. Before the fix the
       worst step was 5.4 LSB off over 100 to 600 ns at tt.
     - trimdac_step (code sequences of the search with 200 ps edges): worst mean error
       2e-4 LSB over 100 to 600 ns and 0.1-LSB settling in 1.5 ns at tt.
   * - C5
     - done rises on the 88th clock edge after reset release; the notes said 87 edges.
     - minor
     - The notes give both counts: 88 edges, 87 clock periods after the first.
     - cal prints the periods (87) at every corner.
   * - C6
     - The notes' comparator-offset figures mixed the tt and ss_hot integrator gains.
     - minor
     - Restated for both corners from RL and CAVG.
     - The offset bench over the mismatch samples.

Review of the first whole circuit
---------------------------------

The first whole circuit (commit 303b083) was reviewed from its netlists and benches, a clean CI
run and operating points of the core and gmS at ss, 3.0 V, from -40 to 105 C. It found L1 to L9.
The core was redesigned as one change for L1 to L5 before it was drawn, and that change had its
own review (next section). Figures below are from the `signoff run` of `.ci/run` on a clean
clone of commit 104bb57, where blurt_core is its extracted layout, unless they name the
schematic or another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - L1
     - M rested at 1.82 V at ss, 3.0 V, 105 C. gmS's PMOS tail had 0.12 V, XP rested 62 mV
       below VREF and both searches ended on code 0; rect_20m gave 0.48 at ss_hot.
     - serious
     - Fixed. Req near the pairs' current density and a PMOS-input folded gmS put M at 1.04 to
       1.18 V. The smallest margin beyond saturation of the devices on M is 141 mV at ss_hot.
       The searches end on codes 31 and 31 at ss_hot, and the nominal residuals are within
       0.6 mV at every corner.
     - core_blk rows m_headroom and steer_rest_current at every corner; offset rows
       state_a_offset_nominal and state_b_offset_nominal at every corner; cal at every corner.
   * - L2
     - G1 was not a device ratio. G1·G2 spanned 1.04 to 1.34 and rho at 200 mV 0.927 to 1.042.
     - serious
     - Partly fixed, still open. G1·G2 now spans 1.12 to 1.17 over the corners on the extracted
       core, and rho at 200 mV 1.003 to 1.013. xr2 still runs at about four times the NMOS pair's current
       density; a trial at the pairs' density put M at 0.84 V and broke the headroom of the
       steering (recorded in the failure notes). Three later attempts at the pairs' gm/I, with
       rppd under Req to hold M, spread G1 by 2.5 to 2.9% over the corners against 1.6% now,
       because gmF also holds the PMOS pair. A fourth without resistors put M too high for gmS.
       G2 (0.652 to 0.675) carries most of the spread of G1·G2 (schematic, failure notes).
       Listed in the pending file (g1_device_ratio).
     - core_blk row g1g2_band at every corner (1.03 to 1.28, the widest band in which
       rho_200m_10M can hold with the compression of 0.82 to 0.90 seen over the corners).
   * - L3
     - The idle steering device passed 3.27 uA backwards at ss_cold with 200 mV at the input;
       z rested only 0.11 to 0.22 V below M.
     - serious
     - Fixed. The dump gate follows MREF down one NMOS gate drop, so z rests 0.26 to 0.50 V
       below M over the corners. The idle device passes at most 58 nA, forward, at the peak.
     - core_blk rows idle_at_peak (at most 100 nA) at every corner; core_blk prints
       g1_ratio_200m (0.88 at ss_cold to 0.96 at ss_hot).
   * - L4
     - The pre-calibration spread was 8.3 mV sigma in state A, and two samples railed both
       codes.
     - serious
     - Fixed at the cause. The core's large sources mirror local diodes, so the two bias
       reference devices no longer set the core's N/P ratio through tenfold mirrors. The
       review of the redesign put the remaining spread at 2.95 mV sigma at tt, led by the
       local reference xlu and the bias diode xmn1, and a 4 uA pedestal gives the search a
       window wide enough for every sample. Over the 20 samples the residuals are -0.40 to
       +0.85 mV (A) and -0.71 to +0.32 mV (B), and the spread before calibration is 4.3 and
       3.4 mV sigma. Each figure is printed on its own line.
     - offset_residual_a and offset_residual_b over the 20 samples at tt.
   * - L5
     - Noise 73.2 nV/rtHz at ss_hot against 30.
     - serious
     - Fixed. Degenerated sources with RC-filtered local references, third attempt in the
       failure notes. bias_startup holds. The filters first settled in 144 us at ss_hot,
       against the 100 us reset requirement; with their pass devices at half the length they
       settle in 17 to 84 us, and the noise at ss_hot was 29.6 nV/rtHz. With the VBF
       capacitor in short fingers and the trim DAC's reference filters it is 26.2 nV/rtHz at
       ss_hot (noise bench, extracted core, noise bench run at 50595a1).
     - noise (noise_1M); bias_startup; settle (ref_settle) at every corner; rect_20m_10m at tt.
   * - L6
     - The trim step missed at three corners (0.815, 0.812 and 0.803 mV).
     - serious
     - Fixed. The LSB comes from a replica of both halves of gmF, see fault 3 of the next
       section. On the extracted core the step missed at ff_cold by 0.08% (CI run of cee61c9),
       and Ra was shortened by 0.1%; the trim bench then gives steps of 0.7963 to 0.7999 mV and
       ranges of 25.006 to 25.057 mV at the four corners, and 0.79931 mV and 25.141 mV at ff,
       105 C, 3.0 V. The LSB spread over the 20 samples (3.3% sigma at tt) and its Pelgrom
       budget are in the design notes, as the review asked. The specification asks the
       mismatch runs for the residual offset, which holds over the samples; the trim rows are
       locked at nominal matching.
     - trim (trim_step, trim_range) at every corner; trimdac with 20 samples at tt, outside CI.
   * - L7
     - The up shifter's nodes reached -0.43 V and the comparator's nodes 88 mV above VDD.
     - moderate
     - Fixed. RC-fed shifter inputs, pull-downs gated at VDDD with switched sources, latch
       keepers and smaller set devices in the comparator. Every excursion is 32 to 66 mV at
       the four corners.
     - shift_blk and comp_blk rows on the excursion beyond each rail at every corner.
   * - L8
     - The chord gain depends on amplitude (1.010 at 20 mV to 0.740 at 350 mV at tt), because
       both input pairs compress.
     - moderate
     - Still open and listed (amplitude_gain). Three attempts on the schematic core, pairs
       degenerated at gm·Rs of 0.5 and 0.2 and a narrower NMOS pair, brought g1_ratio_200m to
       0.90 to 0.99 but the noise at ss_hot to 32.9 to 40.6 nV/rtHz against 30 (failure notes).
       The compression is measured over the corners through g1_ratio_200m and the G1·G2 band.
     - model records of rho against amplitude (part of the model, next issue).
   * - L9
     - The offset bench drove its forced-state lines at a fixed 1.2 V, and the three rect
       decks repeated one control block.
     - minor
     - Fixed. The lines use {vddd}, and the rect decks share benches/include/rect_run.spice.
     - offset and rect benches at every corner.

Review of the core redesign
---------------------------

The redesigned core (commit 7717b41) was reviewed by a reviewer who read only the specification,
the design notes, the change to the block netlists and the netlists, worked the cases by hand
and checked them with its own operating points, DC sweeps and transients at the four corners
and at three crossings (ff at 3.0 V and 105 C, ss at 105 C with fast passives, ff at -40 C with
slow passives). It did not look at the extracted layout, the kit's statistical models (it applied
threshold offsets one device at a time), the FSM timing, the comparator, the shifters or the
input switch, and it ran no whole calibration transient. It found these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Fault
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - 1
     - The output sinks (200u/10u) left saturation at the 200 mV peak at ss_hot, where z fell
       to 0.37 V. 9% of the signal went into the sink, and rho at 200 mV and 10 MHz was 0.924.
       At ff, 3.0 V, 105 C the sink was out of saturation at rest and rho was 0.732.
     - serious
     - Fixed in part. Sinks, NMOS tail and their reference diode at 400u/5u (W/L 80): rho
       at 200 mV is 0.979 at ss_hot and G1·G2 rose from 1.03 to 1.09 there. The sinks keep
       only 24 mV beyond saturation at the ss_hot peak, against the 100 mV the reviewer
       asked, and that row is listed (sink_headroom). Noise rose from 27.3 to 29.3 nV/rtHz
       at ss_hot.
     - core_blk row sink_headroom at every corner; rect_200m at every corner; the crossing
       record in the design notes.
   * - 2
     - The forced state pulled z 0.17 V below its free level, where the sinks' output
       conductance made the null wrong by 0.50 uA at ss_hot (1.8 mV) and 3.49 uA at ff,
       3.0 V, 105 C; both steering devices then rested at 354 nA (ss_hot).
     - serious
     - Fixed. The forced steering gate takes VGNA, one gate drop at the pedestal's density
       above a copy of z's free level, with gate capacitance so that an idle gate switched
       onto it does not pull it down. The rest current is 1.4 to 3.4 nA over the corners on
       the extracted core.
     - core_blk row steer_rest_current at every corner; offset rows at every corner.
   * - 3
     - The trim DAC's replica still copied the old 32u/1u PMOS pair: step 0.727 mV and range
       22.9 mV at tt, and at ss_cold the 1u/0.6u switch of bit 5 lacked gate drive at
       TRIMZ = 1.77 V, so the MSB moved the null the wrong way.
     - serious
     - Fixed. A replica of both new pairs at the core's finger lengths and current densities
       (NMOS at 1/5, PMOS at 1/8 with an 8:5 mirror), PMOS steering switches, a cascoded fixed
       sink and Ra re-centred. Step 0.797 to 0.799 mV and range 25.03 to 25.09 mV at the four
       corners (trim, schematic core, Ra 61.01 um; L6 above gives the extracted core). At ff,
       105 C, 3.0 V, outside the corners of the limits, the step read 0.802 mV with that Ra and
       reads 0.7993 mV with Ra at 60.945 um (trim, extracted core). The LSB spreads by 3.3%
       sigma under mismatch (trimdac, 20 samples at tt), so step and range hold at nominal
       matching only. The design notes give the Pelgrom budget, led by the replica pairs.
     - trim (trim_step, trim_range) at every corner; trimdac.
   * - 4
     - At ss with fast passives, 3.0 V, 105 C the gmS reference sink xud was 149 mV out of
       saturation, which left about -5 uA at XP and 18 mV at the output with no input.
     - moderate
     - Fixed. Every gmS group runs at a lower current density (tail a third, folds and outputs
       a quarter, cascodes half of the first sizes), with a lower cascode gate. Every gmS
       device keeps at least 111 mV beyond saturation at that crossing and 117 mV at the four
       corners (core_blk, extracted core), XP rests 1 mV below VREF after the nulls there, and
       the noise at ss_hot is 29.5 nV/rtHz. The trim null of 2.8 uA at the crossing is the
       core's own and did not move.
     - core_blk row gms_headroom at every corner; the crossing record (scripts/crossings.py,
       ss_hot_bcs), outside CI.
   * - 5
     - Noise at ss_hot grows with the trim codes, from 27.5 nV/rtHz with ideal trims to
       30.35 nV/rtHz at code 63, because the DAC's replica and sources add noise into TRIMZ.
     - minor
     - Fixed. Rerun with the rebuilt DAC at the input that nulls each end code, code 63 gave
       31.53 nV/rtHz at ss_hot and code 0 29.23. The DAC's dp diode and its feed reach TRIM
       through all 63 LSB of sources. The fixed sink and the bit sources now take their gates
       through pass-device low-passes, and the worst end code gives 28.41 nV/rtHz (mid code
       27.72) with the LSB moved by at most 0.003% at the four corners. The VBF capacitor
       in short fingers (review L5) lowered every code further.
     - noise bench at ss_hot with the extracted core: noise_1M at the mid code and the project
       row noise_1M_end_codes (worst of code 0 and 63 in both states); trimdac at every corner.
   * - 6
     - The notes said the bias core's single devices no longer set the N/P ratio; xlu in
       the core's references and xmn1 in the bias core still give 1.74 mV sigma each, 70% of
       the 2.95 mV total at tt.
     - minor
     - Notes corrected. The spread is 6.4 sigma inside the trim's range, so no device was
       changed.
     - offset_residual_a and offset_residual_b over 20 samples at tt.
   * - 7
     - G1 is not a device ratio: xr2 runs at 12 uA per square against the pairs' 3.1.
     - minor
     - Same as L2, still open and listed.
     - g1g2_band at every corner.
   * - 8
     - After calibration the output at zero input is 2.46 mV at tt, because with the steering
       free a surplus at z goes to the dump and cannot move M, so the XP offset that the
       searches null in the forced states returns at zero input.
     - minor
     - Not fixed. It is an output offset at zero input only. While a half-wave conducts, its
       code's correction flows through the steering device, so rho moves by less than the
       zero-input figure suggests; the rho rows include it. The notes now say so.
     - rect_20m and rect_200m at every corner.
   * - 9
     - z rests 0.28 V below M at ss_cold and 0.31 V at ff_cold, not the 0.4 to 0.5 V the
       notes gave.
     - minor
     - Notes corrected (0.26 to 0.50 V over the corners). The idle device does not conduct
       backwards at any corner.
     - core_blk row idle_at_peak at every corner.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - U1
     - Powered up from zero at ss_cold, the bias stayed off and the part calibrated nothing.
     - serious
     - Fixed. The start-up sense sink is cascoded from VBNC.
     - powerup_bias_settle at every corner, rho_200m_10M_powerup at ss_cold.
   * - D1
     - The datasheet gave VOUTN as the calibrated complement, let the residual offsets read as
       holding over temperature, and listed ff, 105 C, 3.0 V as headroom only.
     - moderate
     - Corrected in the datasheet and the pending list.
     - crossing_ff_hot stays listed.
