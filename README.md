# velspur

velspur is a fractional-N bang-bang digital PLL for the transmit clock of a serial-link PHY on SKY130. It locks an LC DCO at N times a 100 MHz reference, with N from 30.5 to 32.0, so one PHY serves 6.144 Gb/s lanes (3.072 GHz) and 6.25 Gb/s lanes (3.125 GHz). A first-order modulator moves the divider between 30, 31 and 32, and a DTC delays the reference by the modulator's residue. The DTC's nonlinearity is pre-distorted by a 16-segment piecewise-linear table that an LMS on the detector's decisions trains in the background. Holding the table to one segment gives the fallback mode, plain LMS gain calibration. Everything runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 125 C.

```
ref_in -> refbuf --ckref--> dtc --ckdtc--> bbpd <--ckdiv-- div <----- dco -> outbuf -> ck_out (20 fF)
100 MHz         |            ^ code[10:0]    | late          ^ ratio    ^ coarse medium fine
                |            |               v               | restart  |
                +--> logic on ckref: sequencer, band search, PI filter, modulator, PWL table with LMS,
                     lock detector, registers; frequency counter on ckdiv
bias -> ib_dco, ib_dtc (ib_ref, ib_out spare)       coil: pi model between dco lp and ln
```

The circuits are hand-written SPICE on the SKY130 kit, one block a file in `circuits/`. The logic is synthesisable SystemVerilog in `rtl/`. The benches are plain ngspice decks built and read by Python drivers in `benches/`. The closed loop runs every analog block on transistors with the RTL co-simulated in ngspice through d_cosim and Icarus. The edge-by-edge model of the loop, with a bit-exact mirror of the logic and the spur finder, is the Python package `velspur` in `model/`.

## Results

The figures below come from `signoff run signoff/velspur.toml` in a clean clone of commit 1b011d0, run by `.ci/run` with an empty HOME on 8 cores; it took 43 minutes. Every figure is from the schematic, with estimated wire loads, because no block is drawn yet, so the power row does not yet have the extracted DTC that the specification asks for. The verdict is SIGNOFF OPEN: every failure stands in `signoff/pending` with its reason. The run used 251 CPU minutes (15,082 s of user time), most of it the dco bench (about 70 CPU minutes over its six points), the detector bench (about 80 over three) and the loop bench (about 75 over three); on a 2-core machine that would take about two hours, over the 120 minutes that CI allows, so those benches must be cut down before the sign-off runs on such a machine (`ci_cpu` in `signoff/pending`). Later commits change only documents, the results and plot generators, comments in `signoff/velspur.toml` and the Makefile, and project rows of `signoff/pending` that the sign-off does not read.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| dco_low | at most 3.05 GHz | 2.923 GHz | ff, -40 C | dco | met |
| dco_high | at least 3.20 GHz | 3.365 GHz | ss, 125 C | dco | met |
| dco_overlap | at least 30% | 48.6% | ff, 125 C | dco | met |
| dtc_range | at least 360 ps | 410.5 ps | ff, 125 C | dtc | met |
| lock_tt | at most 10 ps | 1.96 ps | tt | loop, settling run | met |
| lock | at most 10 ps | 5.44 ps | ss (tt 1.96, ff 4.27) | loop, settling run | met |
| lock_count | at most 0 | 0 | tt, ss, ff | loop, transistor run | met |
| lock_sign | at most 0 | 7 (tt 0, ff 0) | ss | loop, transistor run | unmet: the detector flips near +8 ps at ss |
| power | at most 90 mW | 16.39 mW | tt | loop, transistor run | met (schematic DTC) |
| model_agreement | at most 20% | none | | loop | not built (no model) |
| rj, spur_dpd, spur_fallback and their mismatch rows, lock_time | | none | | model | not built (no model) |
| logic_failures, logic_cases, logic_unknown | | none | | logic | not built (no bench around the model); the RTL's own testbenches pass under pytest |
| flow_violations, flow_setup, flow_hold | | none | | flow | not built (no flow script) |
| div_count (project) | at most 0 | 0 | tt, ss, ff | div | met |
| div_fmax (project) | at least 3.6 GHz | 3.609 GHz | ss | div | met |
| div_delay (project) | at most 0.5 ps | 0.070 ps | ss | div | met |
| dtc_inl (project) | at most 1.5 ps | 0.87 ps | ss, -40 C | dtc | met |
| dtc_inl_harmonic (project) | at most 1.2 ps | 0.53 ps | ss, -40 C | dtc | met |
| dtc_lsb (project) | 0.16 to 1.04 ps | 0.20 to 0.72 ps | ff, 125 C and ss, -40 C | dtc | met |
| dco_fine_step (project) | at least 0 kHz | 19.8 kHz | ff, -40 C | dco | met |
| dco_toggle (project) | at most 0.5 ps | 0.49 ps | ss, -40 C | dco | met |
| bias_start (project) | at most 0 | 0 | every corner, -40 and 125 C | bias | met |
| refbuf_duty (project) | 45 to 55% | 48.2% | ss | edges | met |
| outbuf_duty (project) | 48 to 52% | 48.9% | ff | edges | met |
| bbpd_offset (project) | -3 to 3 ps | +8.18 ps (tt +3.30, ff +3.36) | ss | detector | unmet |
| bbpd_offset_shift (project) | at most 0.5 ps | 0.62 ps (tt 0.41, ff 0.09) | ss | detector | unmet |

The logic is tested by its own self-checking testbenches under Icarus (`tests/rtl/`, run by `make unit`), and one planted fault (`tests/faults/ratio_one_cycle_early.patch`) is caught by them in the sign-off run. The tables of every figure at every corner are in `doc/results.rst`.

### Closed loop

The loop bench makes the specification's two runs at every corner, because the whole transistor loop costs about 5 CPU-s a simulated ns. Each run has the RTL co-simulated through d_cosim and Icarus, kit buffers between the logic and the analog pins, the reference as a 0.8 Vpp sine through 50 ohm, and N = 31.25.

| Run | Blocks | What it gives |
|---|---|---|
| presets | DCO decks at the corner, DTC transfer at every 64th code | bank codes, fine gain, the 17 table entries |
| oscillator run | the transistor run's own DCO, coil, bias, divider and output buffer, reference off, divider released by the bench | the loaded DCO's frequency at the loop's step, which moves the fine preset; the divider's first edge after a release; its output edges and skew |
| settling run | a phase model of the DCO and divider in the co-simulated logic, fitted to the oscillator run; every other block on transistors | `lock_error_ps`, the largest t(ckdiv) - t(ckdtc) over the last 20 of 100 cycles from a 30 ps start, fast gear for 40 cycles |
| transistor run | every block on transistors, started 5 to 10 ps from lock, 12 compared cycles | `miscounts`, `wrong_corrections`, `transistor_error_ps` (largest error after the first zero crossing), `power_mw` and power by supply |

The phase model integrates the DCO's phase in closed form between fine code changes and schedules each ckdiv edge in Icarus, so no node swings at 3 GHz and the settling run takes the DTC bench's tolerances with a 200 ps maximum step. Its ckdiv and ckdivb edges copy the rise, fall and skew that the oscillator run measured. The transistor run's start is predicted, not searched: the oscillator run gives the DCO's edges and the divider's first edge after a known release, the settling run gives the ckdtc edges and the ratios, and the bench moves the divider's release by whole DCO periods and the reference by the rest.

Figures of the loop bench at each corner in the same run:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| fine preset's error after the oscillator run (`dco_error_khz`) | -6.4 kHz | 5.4 kHz | 7.0 kHz | oscillator |
| divider skew, outb falling against out rising (`divider_skew_ps`) | -14.7 ps | -12.3 ps | -11.2 ps | oscillator |
| `lock_error_ps` | 1.96 ps | 5.44 ps | 4.27 ps | settling |
| start error (`transistor_start_ps`) | 8.1 ps | 10.4 ps | 2.0 ps | transistor |
| largest error after the first zero crossing (`transistor_error_ps`) | 5.2 ps | 10.4 ps | 4.4 ps | transistor |
| `miscounts` | 0 | 0 | 0 | transistor |
| `wrong_corrections` | 0 | 7 | 0 | transistor |
| `power_mw` | 16.39 mW | 14.30 mW | 19.11 mW | transistor |

At ss the transistor run never crosses zero, so its `transistor_error_ps` is its largest error. Power by supply at tt is in the datasheet.

![Lock transient at tt](doc/img/lock_transient.png)

### CPU time of the loop bench

The CPU time of the loop bench at each corner, from its own run record in the same run (one ngspice thread a run, ngspice's and Icarus's time counted, on a machine loaded by the other benches):

| Part | tt | ss | ff |
|---|---|---|---|
| presets | 118 s | 94 s | 124 s |
| oscillator | 196 s | 178 s | 243 s |
| settling | 432 s | 404 s | 385 s |
| transistor | 768 s | 692 s | 858 s |
| whole bench (`cpu_s`) | 1514 s (25.2 min) | 1368 s (22.8 min) | 1610 s (26.8 min) |

Every corner stays within the 30 CPU minutes allowed.

### Whole transistor loop

`make loop-full` ran once at tt on commit 66551a7, outside CI, in `signoff sim`. Its circuits are those of the sign-off run above. It runs the loop bench's presets, oscillator run and settling run, and then the transistor run of every block for 100 reference cycles from a predicted 30 ps start.

| Figure | Value |
|---|---|
| start error, first compared cycle | 33.1 ps |
| first zero crossing | cycle 16 |
| largest error over the last 20 of 100 cycles | 2.22 ps |
| largest error after the first zero crossing | 4.24 ps |
| division cycles with a wrong count | 0 of 100 |
| power in lock | 16.37 mW |
| CPU time | 3755 s for the 100-cycle transistor run, 4407 s (73.5 min) for the whole bench |

The run counted 3 wrong corrections by an earlier rule that took a fine code step of zero as wrong. It saved no detector decisions, so the present rule, which reads the decision and allows the integral-only step, was not applied to it.

## Tools

The project needs these tools on the machine. None of them is fetched by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. `signoff run signoff/velspur.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`. |
| ngspice 45 | every bench, with d_cosim for the closed loop |
| Icarus Verilog 13 | the logic's testbenches and the loop's co-simulation |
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

Then `make run` runs the loop bench at the typical corner and prints its figures, and `make test` runs the project's own tests and then `signoff run` on the whole configuration, and prints the open items. `make bench BENCH=dco CORNER=ss` runs one bench at one corner. `make loop-full` runs the whole transistor loop at tt for 100 reference cycles, outside CI, in about 75 CPU minutes. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, in about an hour of CPU (`doc/crossings.rst`). `make timing` gives a pre-layout estimate of the logic's slack at ss_100C_1v60 with a 5% derate (`doc/logic.rst`); the flow that signs the logic off is not built yet. The spur finder runs as `PYTHONPATH=model python3 -m velspur.spur EDGES --carrier-hz F` on a file of edge times in seconds, one a line.

## Documents

| Document | Content |
|---|---|
| `doc/datasheet.rst` | figures by block and corner |
| `doc/results.rst` | every bench figure of the sign-off run, generated by `doc/results.py` |
| `doc/img/dco_tuning.png`, `doc/img/lock_transient.png` | DCO tuning and lock transient plots, generated by `doc/plots.py` from the same run |
| `doc/logic.rst` | ports, registers, start-up sequence and pipeline of the logic |
| `doc/model.rst` | the edge-by-edge model, its inputs and figures |
| `doc/crossings.rst` | the blocks at the crossings of the specification's ranges |
| `doc/design_review.rst` | findings of the review of the plan and what covers each |
| `doc/failures.rst` | design failures, their causes and fixes |
