PYTHON ?= python3
CONFIG := signoff/velspur.toml
CORNER ?= tt

.PHONY: setup run loop-full crossings test unit signoff bench synth clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

run:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor loop for 100 reference cycles at tt, about 73 CPU minutes, outside CI
loop-full:
	signoff sim $(CONFIG) loop_full --corner tt

# each block's shortest bench at the crossings of the corner ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv; synth -top velspur_logic; check -assert; stat" > build/synth/yosys.log
	tail -n 40 build/synth/yosys.log

# datasheet plots from the last sign-off build, outside CI; PLOTS passes a build folder and options to doc/plots.py
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py $(PLOTS)

# pre-layout estimate at ss_100C_1v60 with a 5% derate and ideal clocks, outside CI; the flow signs off
.PHONY: timing
timing:
	./scripts/timing.sh

clean:
	rm -rf build
