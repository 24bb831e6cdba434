# velspur

velspur is a fractional-N bang-bang digital PLL for the transmit clock of a serial-link PHY on SKY130. It locks an LC DCO at N times a 100 MHz reference, with N from 30.5 to 32.0, so one PHY serves 6.144 Gb/s lanes (3.072 GHz) and 6.25 Gb/s lanes (3.125 GHz). A first-order modulator moves the divider between 30, 31 and 32, and a DTC delays the reference by the modulator's residue. The DTC's nonlinearity is pre-distorted by a 16-segment piecewise-linear table that an LMS on the detector's decisions trains in the background. Holding the table to one segment gives the fallback mode, plain LMS gain calibration. Everything runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 125 C.

```
ref_in -> refbuf --ckref--> dtc --ckdtc--> bbpd <--ckdiv--+-- div <----- dco -> outbuf -> ck_out (20 fF)
100 MHz         |            ^ code[10:0]    | late       |   ^ ratio    ^ coarse medium fine
                |            |               v            v   | restart  |
                +--> logic on ckref: sequencer, band search, PI filter, modulator, PWL table with LMS,
                     lock detector, registers; frequency counter on ckdiv
bias -> ib_dco, ib_dtc (ib_ref, ib_out spare)       coil: pi model between dco lp and ln
```

The circuits are hand-written SPICE on the SKY130 kit, one block a file in `circuits/`. The logic is synthesisable SystemVerilog in `rtl/`. The benches are plain ngspice decks built and read by Python drivers in `benches/`. The closed loop runs every analog block on transistors with the RTL co-simulated in ngspice through d_cosim and Icarus. The edge-by-edge model of the loop, with a bit-exact mirror of the logic and the spur finder, is the Python package `velspur` in `model/`.

## Results

The figures below come from `signoff run signoff/velspur.toml` in a clean clone of commit e8a7d64, run by `.ci/run` with an empty HOME on 8 cores (the in-session CI run), which ended SIGNOFF OPEN after 42 minutes with every failing row on the pending list and the three planted faults caught. The commits after e8a7d64 change documents and the reasons in `signoff/pending` only. Every figure is from the schematic, with estimated wire loads, because no block is drawn yet, so the power and spur rows do not yet have the extracted DTC that the specification asks for. The model's figures come from the edge-by-edge model whose inputs the model bench measured on the schematic at that corner; random jitter is an estimate from .noise and simulated sensitivities. Every row that misses stands in `signoff/pending` with its reason.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| dco_low | at most 3.05 GHz | 2.924 GHz | ff, -40 C | dco | met |
| dco_high | at least 3.20 GHz | 3.367 GHz | ss, 125 C | dco | met |
| dco_overlap | at least 30% | 48.5% | ff, 125 C | dco | met |
| dtc_range | at least 360 ps | 410.5 ps | ff, 125 C | dtc | met |
| rj | at most 1.5 ps | 2.68 ps (ss 2.50, ff 2.27) | tt | model | missed (pending), nearly all the reference buffer |
| spur_dpd | at most -45 dBc | 0 dBc: 8 of 17 words out of lock (ss 9, ff 6) | every corner | model | missed (pending) |
| spur_fallback | at most -35 dBc | 0 dBc: 14 of 17 words out of lock (ss 8, ff 15) | every corner | model | missed (pending) |
| spur_dpd_mismatch | at most -45 dBc | 0 dBc: 8 to 11 words out of lock | tt, five samples | model | missed (pending) |
| spur_fallback_mismatch | at most -35 dBc | 0 dBc: 11 to 16 words out of lock | tt, five samples | model | missed (pending) |
| lock_time | at most 10 us | 15 us, the run's length: 55 of 288 starts slow or unlocked (ss 116, ff 64) | every corner | model | missed (pending) |
| lock_lanes (project) | at most 0 | 1 of 32 lane starts slow (30.72, seed 1, at 10.54 us), tt and ff 0 | ss | model | missed (pending) |
| band_search (project) | at most 0 | 0 searches off the rule's band | tt, ss, ff | model | met |
| lock_losses (project) | at most 0 | 77 (tt 58, ff 67) | ss | model | missed (pending) |
| gain_error (project) | at most 0.5% | 130.4% at 31.001 (tt 32.7, ff 39.1) | ss | model | missed (pending) |
| lock_tt | at most 10 ps | 0.54 ps | tt | loop, settling run | met |
| lock | at most 10 ps | 4.08 ps (tt 0.54, ff 0.60) | ss | loop, settling run | met |
| lock_count | at most 0 | 0 | tt, ss, ff | loop, transistor run | met |
| lock_sign | at most 0 | 0 | tt, ss, ff | loop, transistor run | met |
| lock_counter (project) | at most 0 | 0 | tt, ss, ff | loop, transistor run | met |
| logic_inputs (project) | at most 0 | 0 | tt, ss, ff | loop | met |
| power | at most 90 mW | 16.42 mW | tt | loop, transistor run | met (schematic DTC) |
| model_agreement | at most 20% | 7.72% (tt 6.25, ss 6.77), from block inputs (fitted diagnostic 2.32 to 3.79%) | ff | loop, transistor run and model | met |
| logic_failures | at most 0 | 0 | tt | logic | met |
| logic_cases | at least 6 | 17 | tt | logic | met |
| logic_unknown | at most 0 | 0 | tt | logic | met |
| flow_violations, flow_setup, flow_hold | | none | | flow | not built (no flow script) |
| div_count (project) | at most 0 | 0 | every corner, -40 and 125 C | div | met |
| div_fmax (project) | at least 3.6 GHz | 3.609 GHz | ss | divspeed | met |
| div_delay (project) | at most 0.5 ps | 0.127 ps | ss, -40 C | div | met |
| div_high (project) | at least 12 periods | 15.02 periods | ff, 125 C | div | met |
| dtc_inl (project) | at most 1.5 ps | 0.86 ps | ss, -40 C | dtc | met |
| dtc_inl_harmonic (project) | at most 1.2 ps | 0.53 ps | ss, -40 C | dtc | met |
| dtc_lsb (project) | 0.16 to 1.04 ps | 0.20 to 0.72 ps | ff, 125 C and ss, -40 C | dtc | met |
| dtc_inl_nominal (project) | at most 1.5 ps | 0.47 ps | tt, 27 C | dtc | met |
| dco_fine_step (project) | at least 0 kHz | 20.1 kHz | ff, 125 C | dco | met |
| dco_fine_step_nominal (project) | at least 0 kHz | 25.96 kHz | tt, 27 C | dco | met |
| dco_toggle (project) | at most 0.5 ps | 0.26 ps | ss, -40 C | dco | met |
| bias_start (project) | at most 0 | 0 | every corner, -40 and 125 C | bias | met |
| refbuf_duty (project) | 45 to 55% | 48.2% | ss | edges | met |
| outbuf_duty (project) | 48 to 52% | 48.9% | ff | edges | met |
| bbpd_offset (project) | -3 to 3 ps | -0.26 ps (tt +0.15, ss -0.25) | ff | detector | met |
| bbpd_offset_shift (project) | at most 0.5 ps | 0.12 ps | ss | detector | met |
| bbpd_early (project) | at most 0 | 0 of 9 early edges read late | tt, ss, ff | detector | met |

The model's rows are measured as the specification states them (`doc/model.rst`). Every word of the spur sweep starts from enable with the table at its reset value, trains for 2^15 reference cycles with every noise source on, and is read from a noiseless continuation of the same run with the LMS still running; a word out of lock there reads 0 dBc, so the row fails. At each of the five mismatch samples the bench re-measures the DTC's transfer and the detector's offset, which mismatch moves, and takes every other input from the nominal tt run of the same sign-off, as the architecture's budget plans, so the samples carry no mismatch of the DCO's carries, the divider or the block noise. lock_time is the worst of 288 cold starts (the sweep's words and 32.0, both modes, seeds 1 to 8), and a start that does not lock counts as the run's 15 us. The sweep's training runs also give the loss-of-lock count and the table's gain error after training, each held by a project row. All these rows miss. The lock detector drops lock in the noiseless continuation and under noise in lock, and near integer words the gain is acquired at the word itself, so 30.99 never locks at most seeds and the gain after training ends 33 to 130% off at the worst word, 31.001 at every corner (`lock_detector`, `velspur:spec:gain_error`). Band search releases the divider on ckdtc and aligns it to ckdtc before a medium trial counts, so every first search of the 32 lane starts ends at its rule's medium band, or one band off where the band misjudged lies within a DCO period over the trial of the target, at tt, ss and ff (band_search). The divider is released through velspur_top's ckdtc_logic, and the model bench measures that release on the top level's path. Every lane start locks within 10 us at tt and ff; at ss, where the lane starts lock at 9.9 to 9.98 us, one start (30.72, seed 1, with pre-distortion) fails a lock window and locks at 10.54 us (`velspur:spec:lock_lanes`). The reset tracking gear of 4 fine codes puts the bandwidth of a cold start at 2.0, 2.4 and 1.8 MHz, near the specification's 2 MHz, and follows the reference's phase in the lock windows; with half that step 3 of the 32 ff lane starts locked a lock window late. The loop bench writes its own, smaller tracking gear (`loop_bandwidth`). Over the words that held lock the worst tones read -46.1 dBc (tt), -50.9 dBc (ss) and -56.2 dBc (ff) with pre-distortion, and the ideal table's noiseless floor shows no tone above the finder's floor at any corner; both are diagnostics, not the rows. rj takes each block's delay-noise spectrum folded to the reference rate, in the tracking gear that a cold start runs in. At tt it splits into the reference buffer 2.59 ps, the DTC 0.88 ps, the DCO 0.10 ps and the detector 0.06 ps, with the divider within the quiet loop's own limit cycle of 0.44 ps, which is taken out in quadrature (at ss the detector 0.37, the divider 0.29 and the DCO 0.21 ps). The reference buffer's first stage rolls its white noise off near 3.9 MHz, so nearly all of it lies in band, and its bench still refers its input noise through the small-signal gain (`refbuf_noise`). The output buffer is left out because its cross-coupled stages have no static crossing for .noise (`outbuf_noise`).

The logic bench (`benches/logic.py`) closes the RTL in Icarus through cocotb around the model's DCO, divider, DTC and detector, and compares every output with the model's mirror of the logic at every edge, over 17 cases from cold starts at four words to a DTC too short for one period (`doc/logic.rst`). The logic also has its own self-checking testbenches under Icarus (`tests/rtl/`, run by `make unit`). Three planted faults are caught in the sign-off run: `tests/faults/ratio_one_cycle_early.patch` (the ratio one cycle early) by the logic testbenches, `tests/faults/dtc_bit8_unit_wide.patch` (DTC bit 8's unit capacitors drawn 1.1 um wide) by the dtc bench's row dtc_inl_nominal (the INL at tt and 27 C), because spur_fallback, which caught it before, now fails without it (`fault_model_row`), and `tests/faults/dco_fine_bit4_short.patch` (DCO fine bit 4 with eight units) by the dco bench's row dco_fine_step_nominal (the fine steps at tt and 27 C). The tables of every figure at every corner, and each bench's CPU time, are in `doc/results.rst`.

### CPU time of the sign-off

Each bench prints its own CPU time and its simulators' (`cpu_s`). From the in-session CI run of commit e8a7d64, on 8 cores loaded by the other benches.

| Bench | Run points | CPU minutes | Largest point |
|---|---|---|---|
| loop | tt, ss, ff | 92.4 | 33.7 (ff) |
| dtc | every corner at -40 and 125 C, and tt at 27 C | 31.2 | 6.5 (ff, -40 C) |
| detector | tt, ss, ff | 31.1 | 10.6 (ss) |
| model | tt, ss, ff and five mismatch samples at tt | 24.5 | 6.5 (ff) |
| dco | every corner at -40 and 125 C, and tt at 27 C | 20.4 | 3.5 (tt, 27 C) |
| div | every corner at -40 and 125 C | 11.2 | 2.2 (ff, -40 C) |
| divspeed | ss | 1.0 | 1.0 |
| logic | one run, no corner | 0.3 | 0.3 |
| edges | tt, ss, ff | 0.2 | 0.1 (tt) |
| bias | every corner at -40 and 125 C | 0.1 | 0.0 |

The model bench took 6.1 (tt), 5.9 (ss) and 6.5 (ff) CPU minutes a corner and 1.1 to 1.2 at a mismatch sample, within 15 and 6 (`doc/model.rst`, Model bench). At tt its parts were the DCO 1.0, the fine bench 1.0, the DTC 0.6, the divider 0.4, the divider's release 1.3, the detector 0.3, the noise 1.1 and the model 0.4 minutes. The release run is four releases of the transistor divider through velspur_top's clock buffer on ckdtc, the logic's flop and velspur_top's restart buffer, and gives divider_release_s. A sample measures its DTC and detector alone and takes its other inputs from its corner's nominal run, as the architecture's budget plans. The loop bench runs its DTC table beside its DCO presets, the fine bench beside its settling run and the block inputs beside its transistor run. `.ci/run` took 42 minutes on 8 cores, and the sign-off came to 212 CPU minutes (120 without the loop bench), against 166 in the in-session CI run of commit 6cd5154. The div, dco and dtc benches, whose decks the change leaves alone or moves by one kit cell, took 29%, 16% and 8% more CPU time there, and the loop bench 43% more. Run side by side at tt in signoff sim on an otherwise idle machine, the loop bench of commit e8a7d64, which also feeds the logic's ckdtc through a bridge, took 1324 CPU seconds against 1293 for commit e08e7e6 (2.4% more), so the machine's load moved most of the difference (`ci_cpu`). The machine of the in-session CI run of commit 0169fac ran every bench 2.0 to 3.0 times faster than that of the in-session CI run of commit 5316201, where the same sign-off came to about 397 CPU minutes and `.ci/run` to 80 minutes, so whether a 2-core machine fits CI's 120 minutes still depends on its speed (`ci_cpu`).

### Closed loop

The loop bench makes the specification's two runs at every corner, because the whole transistor loop costs about 5 CPU-s a simulated ns. Each run has the RTL co-simulated through d_cosim and Icarus, kit buffers between the logic and the analog pins (the logic's ckdiv and ckdtc come from the top level's ckdiv_logic and ckdtc_logic, and `unwired_inputs` counts the logic's inputs that the run takes from no port of velspur_top), the reference as a 0.8 Vpp sine through 50 ohm, and N = 31.25. The logic starts from preset codes (`preset_start`), with its loop steps written through the register bus.

| Run | Blocks | What it gives |
|---|---|---|
| presets | DCO decks at the corner, DTC transfer at every 64th code | bank codes, fine gain, the 17 table entries |
| oscillator run | the transistor run's own deck at the uncorrected presets, stopped at 49 ns, divider released by the bench | the DCO's frequency in that deck, which moves the fine preset; the divider's first edge after a release; its output edges, skew and high time |
| settling run | a phase model of the DCO and divider in the co-simulated logic, fitted to the oscillator run; every other block on transistors | `lock_error_ps`, the largest t(ckdiv) - t(ckdtc) over the last 20 of 100 cycles from a 30 ps start, fast gear for 40 cycles |
| transistor run | every block on transistors, started 3 to 8 ps from lock, 12 compared cycles | `miscounts`, `wrong_corrections`, `counter_misses` (cycles in which the logic's frequency counter, fed from the top level's ckdiv_logic, advanced by other than the divider's edges), `transistor_error_ps` (largest error after the first zero crossing), `power_mw` and power by supply |
| model | the edge-by-edge model from the transistor run's presets and start error, with every other input from block benches at the corner: the DTC delays, the divider delay, the divider's high time from the oscillator run, the fine codes and the fine lag from the fine bench (`benches/fine.py`: the DCO with the loop's loads, bridges and kit buffers), the DCO's and the reference buffer's start-up drifts from their own decks (a quadratic through each probe's readings), the reference at 100 MHz and a detector offset of zero | `model_error_pct`, 100 rms(model - transistor) / rms(transistor) over every compared cycle; `model_error_fitted_pct`, the same with the fine lag, ckdtc rate and fine code frequencies read on the transistor run's waveforms, a diagnostic only; `model_decision_margin_ps`, the smallest error on which the model takes a decision (`doc/model.rst`) |

The phase model integrates the DCO's phase in closed form between fine code changes and schedules each ckdiv edge in Icarus, so no node swings at 3 GHz and the settling run takes the DTC bench's tolerances with a 200 ps maximum step. The transistor run's start is predicted, not searched: the oscillator run gives the DCO's edges and the divider's first edge after a known release, the settling run gives the ckdtc edges and the ratios, and the bench moves the divider's release by whole DCO periods and the reference by the rest.

Figures of the loop bench at each corner in the same run:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| fine preset's error after the oscillator run (`dco_error_khz`) | 46.9 kHz | -6.3 kHz | 16.4 kHz | oscillator |
| divider skew, outb falling against out rising (`divider_skew_ps`) | -12.5 ps | -10.2 ps | -8.8 ps | oscillator |
| `lock_error_ps` | 0.54 ps | 4.08 ps | 0.60 ps | settling |
| start error (`transistor_start_ps`) | 5.06 ps | 5.36 ps | 5.52 ps | transistor |
| largest error after the first zero crossing (`transistor_error_ps`) | 3.32 ps | 1.95 ps | 2.74 ps | transistor |
| `miscounts` | 0 | 0 | 0 | transistor |
| `wrong_corrections` | 0 | 0 | 0 | transistor |
| `counter_misses` | 0 | 0 | 0 | transistor |
| `power_mw` | 16.42 mW | 14.32 mW | 19.14 mW | transistor |
| `model_error_pct` | 6.25% | 6.77% | 7.72% | model from block inputs against the transistor run |
| `model_decision_margin_ps` | 0.001 ps | 0.159 ps | 0.049 ps | the model's smallest error at a decision |
| `model_error_fitted_pct` (diagnostic) | 2.65% | 3.79% | 2.32% | model fitted on the transistor run |

Power by supply at tt is in the datasheet.

![Lock transient at tt](doc/img/lock_transient.png)

The CPU time of the loop bench at each corner, from its own run record in the same run. The fine bench runs beside the settling run and the block inputs beside the transistor run, so those parts are given together.

| Part | tt | ss | ff |
|---|---|---|---|
| presets (DCO decks, and the DTC table beside them) | 98 s | 81 s | 99 s |
| oscillator | 202 s | 180 s | 267 s |
| settling run and fine bench | 582 s | 535 s | 655 s |
| transistor run and block inputs | 969 s | 870 s | 1003 s |
| whole bench (`cpu_s`) | 1852 s (30.9 min) | 1666 s (27.8 min) | 2024 s (33.7 min) |
| wall time | 27 min | 24 min | 29 min |

Every corner stays within the bench's 90 minutes.

### Whole transistor loop

`make loop-full` ran once at tt on commit 29d16f7, outside CI, in `signoff sim` from a clean copy of that commit, before ckdiv_logic and the divider's hold latch, and it has not been run since. It runs the loop bench's presets, oscillator run and settling run, and then the transistor run of every block for 100 reference cycles from a predicted 30 ps start. The loop locks on transistors.

| Figure | Value |
|---|---|
| start error, first compared cycle | 33.1 ps |
| first zero crossing | cycle 17 |
| largest error over the last 20 of 100 cycles (`full_lock_error_ps`) | 0.48 ps |
| largest error after the first zero crossing | 5.66 ps |
| division cycles with a wrong count | 0 |
| corrections of the wrong sign | 0 |
| power in lock | 16.38 mW |
| CPU time | 3748 s for the 100-cycle transistor run, 4402 s (73.4 min) for the whole bench, 75 minutes wall |

## Tools

The project needs these tools on the machine. None of them is fetched by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. `signoff run signoff/velspur.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`. |
| ngspice 45 | every bench, with d_cosim for the closed loop |
| Icarus Verilog 13 | the logic's testbenches, the logic bench (through cocotb from `requirements.txt`) and the loop's co-simulation |
| Yosys with read_slang | synthesis check of the logic |
| OpenROAD and OpenSTA | pre-layout timing estimate of the logic (`make timing`) |
| SKY130 kit in `$PDK_ROOT/sky130A` | device models and standard cells |
| Python 3 with the packages in `requirements.txt` | bench drivers and tests |

## Use

Set-up on a fresh machine takes two commands:

```
apt-get update && apt-get install -y make
make setup
```

Then `make run` runs the loop bench at the typical corner and prints its figures, and `make test` runs the project's own tests and then `signoff run` on the whole configuration, and prints the open items. `make bench BENCH=dco CORNER=ss` runs one bench at one corner. `make loop-full` runs the whole transistor loop at tt for 100 reference cycles, outside CI, in about 73 CPU minutes. `make plots` draws the datasheet's plots from the build folder of a sign-off run (`doc/plots.py`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, in about 75 CPU minutes (`doc/crossings.rst`, where every row is met at the four crossings on commit a605603). `make timing` gives a pre-layout estimate of the logic's slack at ss_100C_1v60 with a 5% derate (`doc/logic.rst`); the flow that signs the logic off is not built yet. The spur finder runs as `PYTHONPATH=model python3 -m velspur.spur EDGES --carrier-hz F` on a file of edge times in seconds, one a line.

## Documents

| Document | Content |
|---|---|
| `doc/datasheet.rst` | figures by block and corner |
| `doc/results.rst` | every bench figure of the sign-off run, generated by `doc/results.py` |
| `doc/img/dco_tuning.png`, `doc/img/lock_transient.png`, `doc/img/phase_noise.png`, `doc/img/spur_sweep.png` | DCO tuning, lock transient, phase noise by source and the spur sweep in both modes, generated by `doc/plots.py` (`make plots`); each names its run |
| `doc/logic.rst` | ports, registers, start-up sequence and pipeline of the logic, and the logic bench's cases |
| `doc/model.rst` | the edge-by-edge model, its inputs and figures |
| `doc/crossings.rst` | the blocks at the crossings of the specification's ranges |
| `doc/design_review.rst` | findings of the review of the plan and what covers each |
| `doc/failures.rst` | design failures, their causes and fixes |
