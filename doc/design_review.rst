Design review
=============

The plan was reviewed before design work by readers who had no part in it and who saw only the requirements and the plan. Each finding below comes with a failing case worked through by hand. A second reading of the plan and the specification added the cases R1 to R6. The table gives the project's own fix and the test or run that covers each case. Where that test does not exist yet, the pending key in ``signoff/pending`` is named instead.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At N = 31.25 the divider edges lead the ideal ones by r times the DCO period. A DTC that delays the reference by r gives detector errors of 0, -160, -320 and -480 ps, twice the error with no DTC.
     - serious
     - The DTC delays the reference by (1 - r) periods, and the table is indexed by 1 - r. Both edges then meet one DCO period after the ideal edge, which the loop absorbs.
     - ``tests/rtl/tb_pipeline.sv`` (ideal divider and linear DTC at N = 31.25, 31.01, 30.72 and 32.0, with the wrong sign shown to fail). The settling run at every corner, rows ``lock_tt`` and ``lock``.
   * - 2
     - The logic samples the detector while its decision still moves, 0.3 to 3 ns after ckref. Loop latency and the LMS sign pairing then depend on the DTC code.
     - serious
     - The decision is captured on the falling edge of ckref and re-timed to the rising edge.
     - ``velspur_logic`` captures ``late`` on the falling edge (``tests/rtl/tb_pipeline.sv``). The loop bench's two runs at every corner, rows ``lock`` and ``lock_sign``. The logic bench's cases ``dtc_near_zero`` and ``dtc_near_top`` lock with every decision at the earliest (0.3 ns) and the latest (4 ns) time after ckref. Flow slack with the detector's input delays is pending (``velspur:spec:flow_setup``, ``velspur:spec:flow_hold``).
   * - 3
     - A bowed INL of 4 ps after gain fit has a first harmonic of 2.4 ps, which gives -32 dBc at N = 31.01 in fallback.
     - serious
     - INL after gain fit of at most 1.5 ps peak over one DCO period, first harmonic at most 1.2 ps.
     - ``dtc`` bench, rows ``dtc_inl`` and ``dtc_inl_harmonic`` at every corner and both temperature ends. The model bench's fallback sweep, rows ``spur_fallback`` at every corner and ``spur_fallback_mismatch``. The planted fault ``dtc_bit8_unit_wide`` (bit 8's unit capacitors drawn 10% wide) is caught by ``spur_fallback``.
   * - 4
     - A 10-bit DTC cannot give both the LSB and the range at ff, where the LSB is 0.60 to 0.69 of tt.
     - serious
     - 11-bit code, LMS gain range 450 to 1800 codes a DCO period.
     - ``dtc`` bench, row ``dtc_range`` at ff at -40 and 125 C, ``lsb_ps`` printed. ``tests/rtl/tb_dpd.sv`` checks the gain limits.
   * - 5
     - A constant-gm bias rises 1.43 times from -40 to 125 C, so a DTC driver sized at ff and -40 C loses range at 125 C.
     - serious
     - ff at 125 C is the DTC's range corner, with the bias attached in the bench. Bias on res_high_po.
     - ``dtc`` bench with ``velspur_bias`` at ff, 125 C. ``bias`` bench prints every output current at every corner and both temperature ends.
   * - 6
     - 32 needs six program bits, and a bypassed fifth cell keeps an arbitrary phase, so a 32 cycle can be 16 DCO periods short.
     - serious
     - 2-bit ratio code decoded after the register, fifth cell held in reset while bypassed and released on a load of 32.
     - ``div`` bench, row ``div_count`` at every corner and both temperature ends. ``tests/rtl/tb_bandsearch.sv`` runs band search at N = 32.0 against a behavioural divider; no transistor run covers a change caught mid-way during band search.
   * - 7
     - Silent devices make the detector a pure sign, so the transistor loop cannot settle 30 ps in 1 us with the tracking gear alone.
     - serious
     - Start in the fast gear, shift at cycle 40 by the filter's own timer, run 100 cycles. The dco bench and the loop deck share the integration method and maximum step.
     - Rows ``lock_tt`` and ``lock`` from the settling run at every corner, and ``model_agreement`` from the model against the transistor run. The whole transistor loop of ``make loop-full`` settles a 33 ps start at tt.
   * - 8
     - Table select, multiply, add and wrap take 9.9 ns at ss against the 5 ns from the rising edge to the falling-edge register.
     - serious
     - Each code is computed two cycles ahead in rising-edge stages. The falling-edge register only re-times it. Index and position are delayed for the LMS.
     - ``tests/rtl/tb_pipeline.sv`` checks every code that leaves the register against the testbench's own code for that edge. Flow setup slack is pending (``velspur:spec:flow_setup``).
   * - 9
     - Medium tracking with a ratio 10% off leaves 250 kHz of error, which trips loss of lock.
     - serious
     - Medium tracking is a later mode. The fine bank spans about 30 MHz, so 60 C of drift after lock needs no medium step.
     - ``dco`` bench prints ``fine_step_khz``. ``tests/test_model_cold.py`` ramps the temperature by 25 C (a listed miss) and 40 C (relock).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Cold start at ss with the table reset to the tt gain. The four residues carry excess delays of 80 to 320 ps, the loop settles between them with errors of plus and minus 40 and 120 ps, and the running sum is still zero, so lock would be declared without phase lock.
     - serious
     - The table trains with a larger step while the filter is in its fast gear. The lock detector must also bound the decision sums taken apart for each quarter of the residue range.
     - ``tests/rtl/tb_dpd.sv`` (fast step in the fast gear) and ``tests/rtl/tb_lockdetect.sv`` (quarter sums). ``tests/test_model_cold.py`` cold-starts the model with the table at its reset value.
   * - R2
     - At N = 31.001 the INL tone at 100 kHz reaches the detector through the loop's error response, whose real part is negative there, so sign LMS grows the tone.
     - serious
     - The LMS correlation must be taken through the loop's error response, so that it keeps its sign at every offset. The spur sweep must include 31.001 and 30.5005 and run until the table settles.
     - The table trains by the lead rule, which filters the decisions by a fixed response so that the correlation keeps its sign (the model's document, Table training near an integer word). ``tests/test_model_loop.py`` holds the table settled at 31.001 and the spur near integer words on three DTC gains. The RTL carries the same rule, proved bit for bit by ``tests/test_model_logic.py``.
   * - R3
     - Band search at N = 32 with a slow DCO reads count 15 and early, the same pair as a slightly fast DCO, and discards the upper half of the range.
     - serious
     - The count is also sampled on the falling edge of ckref, and the detector is used only where the M-th divider edge fell between the two samples.
     - ``tests/rtl/tb_bandsearch.sv`` (band search at N = 32.0 and with a divider that stops above 3.4 GHz). The logic bench's case ``cold_32p0`` against the model's analog part.
   * - R4
     - A word of N takes two 16-bit writes, and the range check refuses the intermediate word, so going from 31.25 to 30.72 can leave the loop at 31.72.
     - serious
     - Both parts are held in shadow registers, and the complete word is checked and applied in one ckref cycle when the second part is written.
     - ``tests/rtl/tb_regs.sv`` (a word outside the range is refused and the previous word kept). The logic bench's cases ``bad_writes`` and ``word_change`` (30.72 to 31.25 in lock).
   * - R5
     - At N = 32.0 every decision trains one table entry, which nothing holds, so temperature drift walks it to the gain limit.
     - serious
     - The table is held while the fraction is zero.
     - ``tests/rtl/tb_dpd.sv`` (one-sided decisions at N = 32.0 leave every entry unchanged). ``tests/test_model_cold.py`` ramps the temperature in the model.
   * - R6
     - No run divides by 30 on transistors, so a late decode of 30 at ss would pass every row.
     - serious
     - A divider bench with real input edges and load covers all nine transitions between 30, 31 and 32 from both fifth-cell states.
     - ``div`` bench, row ``div_count`` at every corner.

Findings of the review of the second plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - At ss and 125 C the DTC spans 381 codes a DCO period, below a gain floor of 450 codes, so the gain sticks at the floor, the DTC over-delays by 18% and lock is never declared.
     - serious
     - Gain range 300 to 2000 codes a DCO period, reset value 780, acquisition sized for a gain 2.2 times off either way.
     - ``dtc`` bench prints ``lsb_ps`` at every corner and both temperature ends. ``tests/rtl/tb_sequencer.sv`` cold-starts at DTC gains of 372, 780 and 1635 codes, the logic bench's cases ``gain_372`` and ``gain_1635`` do the same against the model's analog part, and ``tests/test_model_cold.py`` in the model. The model bench's spur rows run at ss.
   * - 11
     - A ten-cycle transistor run from a 20 ps start sets lock_error from its own start error, and a start above 12 ps never crosses zero, so a latency error would pass the model comparison.
     - serious
     - lock_error_ps comes from the settling run alone. The transistor run starts about 5 ps off, runs at least 12 compared cycles and prints miscounts and wrong-sign corrections.
     - ``loop`` bench at every corner, rows ``lock_tt``, ``lock``, ``lock_count``, ``lock_sign`` and ``model_agreement``, with the transistor run's start held to 3 to 8 ps. ``tests/test_model_agreement.py`` shows that a model with one cycle more or less latency reads 41 to 125% on the recorded runs.
   * - 12
     - Stepping all 2048 DTC codes at every corner, mismatch sample and fault would cost about 1,300 CPU minutes in the model bench alone.
     - serious
     - The DTC is sampled (every 64th code, every 8th over one DCO period, each bit's weight) and interpolated. The transistor run's start is predicted, so the loop bench needs one transistor run.
     - Every bench prints its CPU time (``cpu_s``), and ``doc/results.rst`` tabulates it by bench from the sign-off run. The loop bench's CPU time by run is in the README.
   * - 13
     - A DTC too short for one period, or a band search that finds no band, sends the loop through band search and calibration again every 7 to 9 us forever.
     - serious
     - A failed band search or a gain at its limit halts the sequencer with its status bit: bands and table held, relock masked, lock low until enable is cleared or a new word is written. Three failed starts in a row halt it too.
     - ``tests/rtl/tb_sequencer.sv`` (DTC gain 3000 halts with calibration failed and no restart, a new word clears the halt) and ``tests/rtl/tb_bandsearch.sv`` (no band fits). The logic bench's cases ``short_dtc``, ``no_band_slow`` and ``no_band_fast`` against the model's analog part, and the short-DTC case of ``tests/test_model_cold.py``.
   * - 14
     - The fine span holds about 28 C of drift either way, not 60 C.
     - moderate
     - The fine span holds about 28 C. Medium tracking stays a later mode, and a larger drift ends in loss of lock and a relock.
     - ``tests/test_model_cold.py``: a 40 C ramp relocks. The 25 C ramp without loss of lock is a listed miss there (lock held 71 to 87% of each ramp).

Cases of the review of the first landing
----------------------------------------

The first landing was read as netlists and waveforms, and each case below was shown by a short simulation at one corner.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The divider stalls in the loop. The tank swings from 0.02 to 1.32 V about 0.65 V at tt, so a directly fed divider sees ck0 high 61% of the period and its output stretcher never writes.
     - serious
     - The divider's input is coupled through a 200 fF MIM and biased at its own threshold from a replica. Its latches hold with clocked feedback instead of keepers.
     - ``div`` bench, driven at the tank level that it measures on the DCO at each corner, rows ``div_count`` and ``div_fmax``. The loop bench's oscillator and transistor runs, row ``lock_count``.
   * - The divider stops above about 3.4 GHz at ss, below the DCO's 3.49 GHz top at ss and -40 C.
     - serious
     - Faster swallow in the first two cells and a stronger clock for the restart synchroniser. The sequencer restarts a divider that gave no edge for two reference cycles.
     - ``divspeed`` bench, row ``div_fmax`` at ss. ``tests/rtl/tb_sequencer.sv`` stops the divider in lock and checks the restart and the relock.
   * - The divider's output comes 3.3 ps late after a 30 or 32 cycle at ss.
     - serious
     - The output flop has its own clock and matched predrivers for out and outb.
     - ``div`` bench, row ``div_delay`` at every corner.
   * - The fine bank goes backwards at its carries, and a toggle at 511 and 512 costs 2 to 12 ps of phase.
     - serious
     - Each fine bit is built from identical unit cells, each with its own switch and plate bias, and the plates are pulled fast both ways.
     - ``dco`` bench at a 1 ps step, rows ``dco_fine_step`` and ``dco_toggle`` at every corner and both temperature ends.
   * - A 5 ps trap step reads the DCO 2.2 MHz low, and a loop deck's step is set by the divider's edges.
     - serious
     - The loop bench runs the transistor run's own DCO and divider with the same devices and step, and moves the fine preset by what it measures.
     - ``loop`` bench, figure ``dco_error_khz`` (the preset's error after the move).
   * - The detector's offset follows the skew between the divider's out and outb, which its bench never drove.
     - serious
     - The detector takes ckdiv alone, and ckdtc and ckdiv reach its pair through equal inverters. Its testbench replays one run of the whole divider at the tank's level into the divider's own output stage, and clocks the detector through copies of the DTC's last stages.
     - ``detector`` bench, rows ``bbpd_offset`` and ``bbpd_offset_shift``. The settling run's lock error at every corner, row ``lock``.
   * - The DTC's INL and LSB are measured at ff only, and the fractional bits are never stepped.
     - moderate
     - The dtc bench samples every 64th code, every 8th over one DCO period and a step of each bit at four places.
     - ``dtc`` bench, rows ``dtc_inl``, ``dtc_inl_harmonic`` and ``dtc_lsb`` at every corner and both temperature ends.
   * - The whole transistor loop costs 5.1 CPU-s a simulated ns, so 100 cycles take about 85 CPU minutes a corner.
     - serious
     - The specification's two runs: a settling run whose DCO and divider are a phase model in the co-simulated logic, and a transistor run of every block started near lock from a predicted start phase.
     - ``loop`` bench at every corner, rows ``lock_tt``, ``lock``, ``lock_count``, ``lock_sign`` and ``power``. The whole transistor loop for 100 cycles is ``make loop-full``.
   * - The loop deck with the transistor DTC stops near 250 ns with a time step too small, because the bridge and co-simulation delays add to a whole number of maximum steps.
     - serious
     - The co-simulation delay is 392.5 ps, so the sum is off every multiple of both runs' maximum steps.
     - ``loop`` bench, whose settling run lasts about 1.1 us.

Cases of the review of the second landing
-----------------------------------------

The second landing was read as netlists, benches and the model, and each case was shown on the landed design or on the model's example parameter sets. Where no fix is built yet, the pending key in ``signoff/pending`` is named.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - spur_dpd was read from the model's ideal table with no noise, and a table counted as settled when no entry moved 2 codes in 4096 cycles, which a slow tracking LMS always passes. From the table that a cold start leaves, 30.5005 read -41.1 dBc on the 0.45 times DTC example, and a 3% gain error reads -29.6 to -34.4 dBc.
     - serious
     - Every word of the sweep starts from enable with the table at its reset value, trains for 2^15 cycles with every noise source on, and is read from a noiseless continuation of the same run with the LMS still running. The ideal table's figure is printed only as a floor, and calibration_time_us is printed. A calibration that reaches 0.5% of gain from a cold start is not built yet (``velspur:spec:spur_dpd``, ``velspur:spec:spur_fallback``).
     - The model bench's rows ``spur_dpd``, ``spur_fallback`` and their mismatch rows, and ``gain_error``, at every corner. ``tests/test_model_figures.py`` holds the words 30.5005, 31.01, 31.99 and 31.001 on the three example sets, the misses as listed expected failures.
   * - lock_time was one word and one seed. At 30.72 three of eight seeds did not lock within 10 µs on the 0.45 times example, 30.99 never locked, and the row's 9.38 µs was one lock window from the limit.
     - serious
     - lock_time_us is the worst of 288 cold starts (the sweep's words and 32.0, both modes, seeds 1 to 8). A start that does not lock prints the run's length, 15 µs, so the row fails rather than skips.
     - Row ``lock_time`` at every corner (``velspur:spec:lock_time``). ``tests/test_model_figures.py`` holds 30.99 and 30.72 at eight seeds on the three example sets.
   * - False lock at 31.001: lock was declared at 8.74 µs with a table gain of 335 codes against about 833, then held for 37% of the next 2000 cycles.
     - serious
     - Not mended yet. With the noise drawn as sampled the same start halts without lock, its gain 60.7% low. The lock detector must require the calibration to have converged, and the gain must be acquired at a training word away from N (finding 15).
     - ``tests/test_model_figures.py`` (31.001 on the three example sets, listed misses). Row ``gain_error`` (``velspur:spec:gain_error``).
   * - model_agreement was met with the fine lag, the reference rate and the DCO's frequency at each fine code measured on the very transistor run it was compared with. With block parameters alone it read 8.7, 30.8 and 45.0% at tt, ss and ff.
     - serious
     - Every input of the compared model comes from block benches at the corner, the fine codes and the lag from the fine bench (``benches/fine.py``). The figure fitted on the transistor run is printed only as ``model_error_fitted_pct``. The plan expected a physical effect missing from the model where block inputs leave the row unmet. The measurement found none. The 59.98% that the in-session CI run of commit cd7c108 read at tt came from the start-up probes' cycle-to-cycle scatter (about 0.04 ps and 2 kHz from the integration's step placement), which turned one decision taken at +0.23 ps. The model now takes a quadratic through each probe's readings, and the bench prints the smallest error on which the model takes a decision (``model_decision_margin_ps``, 0.015 ps at tt), because the row turns on decisions finer than the block benches resolve.
     - Row ``model_agreement`` at every corner (loop bench): 6.25% at tt, 6.77% at ss and 7.72% at ff in the in-session CI run of commit e8a7d64. ``tests/test_fine.py`` and ``tests/test_model_agreement.py`` (the drifts' smoothing and the decision margin).
   * - The noise model applied a flicker corner read against the white density to a white rms taken over the whole noise band, so the DTC's flicker stood about 6 times too high and the reference buffer's about 12 times too low. A factor of 2 on the DTC's noise passed every model test.
     - serious
     - Each source enters the model as its delay-noise spectrum folded to the reference rate, drawn in seeded chunks that do not depend on how a run is stepped.
     - ``tests/test_model.py``: folding keeps a white variance and the flicker at 10 kHz, and a sequence of known spectrum gives its known rms within 5%. Doubling the DTC's noise grows rj^2 by 1.62 times its share squared rather than 3, because the bang-bang detector's gain falls as its input spread grows, and that test stands as a listed miss beside one that takes the bandwidth's change into account. Row ``rj`` (``velspur:spec:rj``).
   * - The model bench ran with no fine lag, while the loop bench found 0.8 to 1.65 ns, and the loop bandwidth was 1.03, 0.60 and 0.92 MHz against the specification's 2 MHz.
     - serious
     - The model bench measures the fine lag on the fine bench and uses it. Gears for about 2 MHz are not set yet.
     - The model bench prints ``fine_lag_ps`` and ``bandwidth_mhz`` at every corner. The bandwidth is pending (``loop_bandwidth``).
   * - The DTC's ramp carries the bias reference's noise, 1.25 ps an edge against 0.5 ps, and an RC filter on the source's gate leaves a memory of 0.38 ps after 20 cycles at full code.
     - serious
     - Not built yet: RC-filtered gate, longer mirrors, a ramp source kept in saturation, a row on the delay's memory.
     - ``dtc_noise``
   * - The DTC's fixed delay is 901 ps at code 0 and moves -0.44 ps a mV of its supply, which every bench feeds from an ideal source.
     - serious
     - Not built yet: an early start node, decoupling in the cell, a supply fed through a stated impedance.
     - ``dtc_supply``
   * - One kit buffer drives the 128 switch gates of bit 10, and the major carry reaches 3.5 LSB at ff and 125 C.
     - serious
     - Not built yet: a driver for each unit or small group, the code retimed inside the DTC.
     - ``dtc_major_carry``
   * - clear falls 70 ps before the ramp starts, and the wire loads are guesses.
     - moderate
     - Not built yet: startb from the far end of clear, wire loads from a floorplan.
     - ``dtc_clear_start``
   * - The DTC's LSB spans 0.195 to 0.72 ps over the crossings, and its trim is tied off.
     - moderate
     - Not built yet: a wider trim driven from the table's gain, or a MIM-referenced ramp current.
     - ``dtc_trim``
   * - The reference buffer's noise is scaled by the small-signal gain where the crossing's large-signal gain is 14.5, and its replica's flicker reaches the loop.
     - serious
     - Not built yet: a replica 16 or more times larger, noise referred through the real crossing.
     - ``refbuf_noise``, ``velspur:spec:rj``
   * - Switched-out bank plates put 2.54 V (tt) and 2.71 V (ff) across the coarse switch, on 1.8 V devices.
     - serious
     - Not built yet: off plates biased lower or 5 V devices in the coarse bank, the largest terminal voltage printed.
     - ``dco_switch_stress``
   * - The logic closes at ss_100C_1v60 only through the resizer and fails by 1.94 ns at ss_n40C_1v60, its reset release reaches 29 falling-edge registers in half a cycle, and a fast length of 896 or more never leaves the fast gear.
     - serious
     - Not built yet: the structural changes of the plan's Logic section and a flow at both slow temperatures.
     - ``velspur:spec:flow_setup``, ``velspur:spec:flow_hold``, ``logic_structure``
   * - An independent reference of the logic matches the RTL except in the LMS and the gain guard, which the plan changed on purpose.
     - minor
     - The RTL follows the plan, and the logic bench's mirror carries the check.
     - Rows ``logic_failures`` and ``logic_cases`` (logic bench), ``tests/test_model_logic.py``.
   * - CI took 248 CPU minutes, and a hand run of the loop at ff with high passives gave lock_error_ps 16.9 ps.
     - serious
     - Not built yet: benches cut to 200 CPU minutes, the crossing traced.
     - ``ci_cpu``, ``corner_crossings``

Findings of the review of the third plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - Near an integer word the residue wraps once every 993 cycles at 31.001, so a gain cannot be seen within 10 µs, and lock is either declared on an unseen gain or comes late.
     - serious
     - Not built yet: the gain acquired at a training word about 0.1 away from N and scaled by N'/N.
     - Row ``lock_time`` at 31.001, 30.99 and 31.99 (``velspur:spec:lock_time``).
   * - 16
     - A fixed acquisition step of 2 codes takes 428 cycles to raise 780 to 1635 at ff.
     - serious
     - Not built yet: a step proportional to the gain, the trim set once when acquisition ends.
     - Row ``lock_time`` at every corner.
   * - 17
     - The CI budget does not add up: the loop bench at 25 CPU minutes, 81 fine codes at 22 minutes, a mismatch sample that re-measures 250 DTC codes.
     - serious
     - The fine bench fits the fine codes from a few codes. Corners read the DCO at four coarse codes and the lock band, the tank level comes from the fine run, one divider run serves the delays and the slews, the DTC's tight tolerances hold only around its edges, and the noise bench's bias points come from a bisection, because the kit's HSPICE mode solves every dc point from nothing. As the plan has it, a mismatch sample re-measures only the DTC and the detector and takes every other input from its corner's nominal run. The model bench came to 10.2 to 12.8 CPU minutes a corner and 2.2 to 2.6 a sample in the in-session CI run of commit 5316201, within 15 and 6, and to 4.3 to 4.9 and 1.0 to 1.1 in that of commit 0169fac on a faster machine. A DTC at a shorter period is not built.
     - The README's CPU table (``ci_cpu``).
   * - 18
     - No clock edge works for retiming the code inside the DTC as the logic now launches it.
     - serious
     - Not built yet: the logic launches the code on a rising edge and the DTC captures it on its own input's falling edge.
     - ``dtc_retiming``
   * - 19
     - Once the DTC is drawn, a patch to its schematic moves no row of the models configuration, so the circuit fault caught by spur_fallback stops being caught.
     - serious
     - Not built yet: the wrong-sized unit becomes the layout fault, and the model-row fault moves to a block that stays schematic.
     - ``fault_layout``

Cases found in the third landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - velspur_top brought ckdiv to the detector alone, so the logic's frequency counter, band search and lock detector never saw the divider.
     - serious
     - Port ckdiv_logic through a kit clock buffer, matched on ckdivb.
     - Row ``lock_counter`` (``loop`` bench).
   * - ckdiv stayed high about two DCO periods, so the detector read edges earlier than that as late, and no lane rate locked at ff.
     - serious
     - A hold latch keeps ckdiv high about half the cycle.
     - Rows ``bbpd_early``, ``lock_lanes``, ``div_high``.
   * - A trial released the divider from ckref and was judged at ckdtc, so it carried the DTC's delay, and at ss every start at 31.25 ended a band low and never locked.
     - serious
     - Release on ckdtc, trim and align the divider period by period, count the trial from the aligned edge.
     - Row ``band_search``, the ss case of ``tests/test_model_cold.py``.
   * - velspur_top gave the logic no ckdtc, so a chip's divider was never released and band search could not run.
     - serious
     - Port ckdtc_logic through a clkbuf_2; the detector's dbn trim re-sized for its load.
     - Row ``logic_inputs`` (``loop`` bench).

Measurements that disagree with the plan
----------------------------------------

The designs follow the measurements where these differ from the plan. The specification is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Plan
     - Measured
     - Consequence
   * - The DTC's output edge comes 0.2 to 1.2 ns after ckref.
     - 0.68 to 2.4 ns at ss and 125 C (``dtc`` bench, schematic), later at ss and -40 C (not run yet).
     - The detector's decision settles later than 3 ns at ss. It is still captured at the falling edge, 5 ns after ckref, but the flow must give the detector input a maximum delay of about 4 ns, and ss at -40 C must be checked.
   * - The pre-distortion datapath takes about 9.9 ns at ss, so two pipeline stages suffice.
     - One 16-bit ripple add takes 11 to 14 ns in the slow Liberty corner (placed run outside sign-off).
     - Four rising-edge stages, with the modulator four cycles ahead and its carry delayed three cycles. Setup slack is still -0.90 ns after the clock tree.
   * - A constant-gm core on res_high_po stays within 0.7 to 1.5 times nominal.
     - 0.70 to 1.64 times nominal on its own (``bias`` bench).
     - A threshold-referenced core is summed with it, which gives 0.82 to 1.31 times nominal.
   * - The DCO takes 8 mW.
     - 9.7 mW at tt, because the Q-10 coil leaves about 190 ohm across the tank at 2.8 GHz (``dco`` bench).
     - Over the block's budget, well inside the specification's 90 mW.
   * - The detector's offset is at most 3 ps.
     - It follows the skew between the divider's out and outb, and reaches -9.4 ps at ss and -40 C and +12.5 ps at ff and 125 C (``edges`` bench).
     - The divider's out and outb leave through matched predrivers, and the detector takes ckdiv alone, so the skew no longer reaches its offset.
   * - The transistor loop costs about 17 CPU minutes a simulated microsecond.
     - 85 CPU minutes (5.1 CPU-s a simulated ns with KLU), 72% of it the divider.
     - The loop bench makes the specification's two runs at every corner, about 24 CPU minutes a corner at tt.
   * - The DCO's tank nodes sit near vdd/2, and the divider and output buffer take them directly or through coupling.
     - The tank node swings from 0.02 to 1.32 V about 0.65 V at tt (``dco`` bench, schematic).
     - The divider's input is coupled and biased at its own threshold, and its bench drives it at the tank's measured level.
   * - The detector's offset is set by the detector alone.
     - With the divider's own outputs and the DTC's own clock edge it moves by about 20 ps with the clock's edge rate, and it flips near +8 ps at ss in the transistor run (``detector`` bench and ``loop`` bench, schematic).
     - The tail is precharged, so no charge from the previous clock moves the flip point, and ckdtc and ckdiv reach the pair through equal inverters, so the two edges are compared in the same shape. The offset is within 0.26 ps at tt, ss and ff with the logic's clock buffer on ckdtc (``detector`` bench), and the transistor run at ss makes no wrong correction (``loop`` bench, row ``lock_sign``).
   * - Band search restarts the divider on a reference edge, and 32 cycles turn a frequency error of 10 kHz into 3 ps at the detector.
     - The detector judges against ckdtc, which lags the reference edge by the DTC's delay, and the divider's first edge comes 0.64 to 1.52 ns after its release beyond the periods it counts (``model`` bench, schematic, ff and ss), so a trial of 64 cycles read up to 1900 ppm off (model).
     - The divider is released on ckdtc, trimmed and aligned to it period by period, and a medium trial counts its 64 cycles from the aligned edge, so it misjudges only a band within a DCO period over the trial.

