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

RESULTS_TABLE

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
apt-get install -y make
make setup
```

Then `make run` runs the transistor loop at the typical corner and prints its figures, and `make test` runs the project's own tests and then `signoff run` on the whole configuration, and prints the open items. `make bench BENCH=dco CORNER=ss` runs one bench at one corner.

## Documents

| Document | Content |
|---|---|
| `doc/datasheet.rst` | figures by block and corner |
| `doc/logic.rst` | ports and operation of the logic |
| `doc/design_review.rst` | findings of the review of the plan and what covers each |
| `doc/failures.rst` | design failures, their causes and fixes |
