#!/bin/sh
# pre-layout timing of velspur_logic at ss_100C_1v60; prints the worst setup and hold slack
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/timing
mkdir -p "$build"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
[ -f "$liberty" ] || { echo "no Liberty at $liberty" >&2; exit 1; }

# synthesis
TMPDIR=/tmp TERM=xterm yosys -q -l "$build/yosys.log" -p "
read_slang $root/rtl/velspur_*.sv
synth -top velspur_logic -flatten
rename -wire -suffix _reg t:\$_*DFF*
dfflibmap -liberty $liberty
abc -D 10000 -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *dly*
opt_clean
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
write_verilog -noattr $build/velspur_logic.v
stat -liberty $liberty"

# timing
NETLIST=$build/velspur_logic.v openroad -no_splash -exit "$root/scripts/timing.tcl" > "$build/timing.log" 2>&1 \
  || { tail -n 20 "$build/timing.log" >&2; exit 1; }
setup=$(sed -n "s/^worst slack max //p" "$build/timing.log" | tail -n 1)
unrepaired=$(sed -n "s/^worst slack max //p" "$build/timing.log" | head -n 1)
hold=$(sed -n "s/^worst slack min //p" "$build/timing.log")
[ -n "$setup" ] && [ -n "$unrepaired" ] && [ -n "$hold" ] || { echo "no slack in $build/timing.log" >&2; exit 1; }
grep -m1 "Chip area" "$build/yosys.log" || true
echo "setup_slack_before_repair_ns = $unrepaired"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
