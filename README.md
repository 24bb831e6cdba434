# velspur

velspur is a fractional-N bang-bang digital PLL for the transmit clock of a serial-link PHY on SKY130. It locks an LC DCO at N times a 100 MHz reference, with N from 30.5 to 32.0, so one PHY serves 6.144 Gb/s lanes (3.072 GHz) and 6.25 Gb/s lanes (3.125 GHz). A first-order modulator moves the divider between 30, 31 and 32, and a DTC delays the reference by the modulator's residue. The DTC's nonlinearity is pre-distorted by a 16-segment piecewise-linear table that sign LMS trains in the background. Holding the table to one segment gives the fallback mode, plain LMS gain calibration. Everything runs from one 1.8 V supply (1.71 to 1.89 V) from -40 to 125 C.

```
ref_in -> refbuf --ckref--> dtc --ckdtc--> bbpd <--ckdiv-- div <----- dco -> outbuf -> ck_out (20 fF)
100 MHz         |            ^ code[10:0]    | late          ^ ratio    ^ coarse medium fine
                |            |               v               | restart  |
                +--> logic on ckref: PI filter, modulator, PWL table with LMS, presets
bias -> ib_dco, ib_dtc (ib_ref, ib_out spare)       coil: pi model between dco lp and ln
```

The circuits are hand-written SPICE on the SKY130 kit, one block a file in `circuits/`. The logic is synthesisable SystemVerilog in `rtl/`. The benches are plain ngspice decks built and read by Python drivers in `benches/`. The closed loop runs every analog block on transistors with the RTL co-simulated in ngspice through d_cosim and Icarus.

## Results

The figures below come from `signoff run signoff/velspur.toml` in a clean clone of commit be22c51, run by `.ci/run` with an empty HOME; it took about 32 minutes. Later commits change documents, the reasons in `signoff/pending`, and move the kit standard-cell lookup of the bench drivers into `benches/ngspice.py`; after that move the div bench at tt and the dtc bench at ff and 125 C were run again and gave the same figures. Every figure is from the schematic, with estimated wire loads, because no block is drawn yet. The verdict is SIGNOFF OPEN: every failure stands in `signoff/pending` with its reason.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| dco_low | at most 3.05 GHz | 2.924 GHz | ff, -40 C | dco | met |
| dco_high | at least 3.20 GHz | 3.368 GHz | ss, 125 C | dco | met |
| dco_overlap | at least 30% | 48.6% | ff, 125 C | dco | met |
| dtc_range | at least 360 ps | 410.5 ps | ff, 125 C | dtc | met |
| lock_tt | at most 10 ps | none | tt | loop | unmet: the divider stalls after its first edge in the loop's start run |
| lock | at most 10 ps | none | every corner | loop | unmet, as lock_tt |
| power | at most 90 mW | none | tt | loop | unmet, as lock_tt; the blocks' own benches at tt sum to about 16 mW |
| model_agreement | at most 20% | none | | loop | not built (no model) |
| rj, spur_dpd, spur_fallback and their mismatch rows, lock_time | | none | | model | not built (no model) |
| logic_failures, logic_cases, logic_unknown | | none | | logic | not built (no bench around the model); the RTL's own testbenches pass under pytest |
| flow_violations, flow_setup, flow_hold | | none | | flow | not built (no flow script) |
| div_count (project) | at most 0 | 0 | tt, ss, ff | div | met |
| div_fmax (project) | at least 3.6 GHz | no right count at 3.6 GHz | ss | div | unmet; 3.60 GHz at tt, 4.40 GHz at ff |
| bias_start (project) | at most 0 | 0 | every corner, -40 and 125 C | bias | met |
| refbuf_duty (project) | 45 to 55% | 48.2% | ss | edges | met |
| outbuf_duty (project) | 48 to 52% | 48.9% | ff | edges | met |
| bbpd_offset (project) | -3 to 3 ps | 3.46 ps | ff | edges | unmet |

The logic is tested by its own self-checking testbenches under Icarus (`tests/rtl/`, run by `make unit`), and one planted fault (`tests/faults/ratio_one_cycle_early.patch`) is caught by them in the sign-off run. The tables of every figure at every corner are in `doc/results.rst`.

### CPU time of the loop bench

The whole transistor loop at tt has not run to its end. In the sign-off run the bench measured its presets and then stopped in its first start run, because after restart the divider gave one edge and then none for 34 ns. The same divider counts every cycle right on its own bench, whose sine input sits at vdd/2, while the DCO's tank node that drives it in the loop swings from 0.02 to 1.32 V about 0.64 V at tt, the likely cause. The cost of the loop was measured on 10 ns runs of the whole transistor deck at tt, one thread each, outside the sign-off: 5.1 CPU-s a simulated ns with KLU and 7.9 with the sparse solver, 72% of it the divider. With presets (about 4 CPU minutes), the start runs (about 26) and 100 reference cycles of about 1.1 us (about 90), the bench would need about 2 CPU hours a corner against the 30 minutes allowed.

## Tools

The project needs these tools on the machine. None of them is fetched by the project.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. `signoff run signoff/velspur.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`. |
| ngspice 45 | every bench, with d_cosim for the closed loop |
| Icarus Verilog 13 | the logic's testbenches and the loop's co-simulation |
| Yosys with read_slang | synthesis check of the logic |
| SKY130 kit in `$PDK_ROOT/sky130A` | device models and standard cells |
| Python 3 with the packages in `requirements.txt` | bench drivers and tests |

## Use

Set-up on a fresh machine takes two commands:

```
apt-get update && apt-get install -y make
make setup
```

Then `make run` runs the transistor loop at the typical corner and prints its figures (today it ends with the loop bench's error from its start run, as under Results), and `make test` runs the project's own tests and then `signoff run` on the whole configuration, and prints the open items. `make bench BENCH=dco CORNER=ss` runs one bench at one corner.

## Documents

| Document | Content |
|---|---|
| `doc/datasheet.rst` | figures by block and corner |
| `doc/results.rst` | every bench figure of the sign-off run, generated by `doc/results.py` |
| `doc/img/dco_tuning.png` | DCO tuning plot, generated by `doc/plots.py` from the same run |
| `doc/logic.rst` | ports and operation of the logic |
| `doc/design_review.rst` | findings of the review of the plan and what covers each |
| `doc/failures.rst` | design failures, their causes and fixes |
