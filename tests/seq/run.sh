#!/bin/sh
# ============================================================================
# run.sh: sequencer cases in Icarus, failures as a figure
# ============================================================================
set -eu
cd "$(dirname "$0")/../.."

kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
work=build/seq/cases
rm -rf "$work"
mkdir -p "$work"

# ---- cell models, gate netlist and its power switch --------------------------------
make -s build/rtl/sg13g2_stdcell_icarus.v build/rtl/giraz_seq_gates.v
cells="build/rtl/sg13g2_stdcell_icarus.v $kit/verilog/sg13g2_udp.v"
python3 tests/seq/power_gates.py --netlist build/rtl/giraz_seq_gates.v \
  --library build/rtl/sg13g2_stdcell_icarus.v --output "$work/power_gates.svh"
macro="tests/seq/giraz_logic.sv tests/seq/pgate_model.sv"

# ---- compile and run ---------------------------------------------------------------
# A missing summary line is a failure to run, never a pass.
failures=0
for netlist in rtl gates; do
  case $netlist in
    rtl)   design="rtl/giraz_seq.sv" options="" ;;
    gates) design="build/rtl/giraz_seq_gates.v $cells" options="-DGATES" ;;
  esac
  log=$work/tb_seq_$netlist.log

  iverilog -g2012 $options -I tests/seq -I "$work" -s tb_seq -o "$work/tb_seq_$netlist.vvp" \
    tests/seq/tb_seq.sv $macro $design
  vvp -n "$work/tb_seq_$netlist.vvp" > "$log"

  echo "---- $netlist"
  grep -v "finish called" "$log" || true
  count=$(sed -n 's/^seq failures: \([0-9][0-9]*\)$/\1/p' "$log")
  [ -n "$count" ] || { echo "no summary line from the $netlist sequencer bench" >&2; exit 1; }
  failures=$((failures + count))
done

echo "failures = $failures"
