#!/bin/sh
# ============================================================================
# bench.sh: sequencer model bench and reset test, RTL and gates
# ============================================================================
set -eu
cd "$(dirname "$0")/../.."

kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
work=build/seq/bench
rm -rf "$work"
mkdir -p "$work"

# ---- cell models, gate netlist and its power switch --------------------------------
# The gate netlist is the one that the sleep bench simulates (rtl/gates.mk).
make -s build/rtl/sg13g2_stdcell_icarus.v build/rtl/giraz_seq_gates.v
cells="build/rtl/sg13g2_stdcell_icarus.v $kit/verilog/sg13g2_udp.v"
python3 tests/seq/power_gates.py --netlist build/rtl/giraz_seq_gates.v \
  --library build/rtl/sg13g2_stdcell_icarus.v --output "$work/power_gates.svh"
macro="tests/seq/giraz_logic.sv tests/seq/pgate_model.sv"

# ---- compile and run ---------------------------------------------------------------
# value NAME LOG: the number on the log's "NAME: N" line, or a failure to run
value() {
  found=$(sed -n "s/^$1: \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
  [ -n "$found" ] || { echo "no '$1' line in $2" >&2; exit 1; }
  echo "$found"
}

failures=0
unknowns=0
for netlist in rtl gates; do
  case $netlist in
    rtl)   design="rtl/giraz_seq.sv" options="" ;;
    gates) design="build/rtl/giraz_seq_gates.v $cells" options="-DGATES" ;;
  esac

  for bench in model reset; do
    iverilog -g2012 $options -I tests/seq -I "$work" -s tb_$bench -o "$work/tb_${bench}_$netlist.vvp" \
      tests/seq/tb_$bench.sv $macro $design
    vvp -n "$work/tb_${bench}_$netlist.vvp" > "$work/tb_${bench}_$netlist.log"
    grep '^FAIL' "$work/tb_${bench}_$netlist.log" | head -n 20 || true
  done

  log=$work/tb_model_$netlist.log
  checks=$(value "seq checks" "$log")
  count=$(value "seq failures" "$log")
  [ "$checks" -gt 0 ] || { echo "$netlist model bench made no checks" >&2; exit 1; }
  grep -v -e '^FAIL' -e '^seq ' -e 'finish called' "$log" || true
  echo "$netlist model bench: $count failures in $checks checks"
  failures=$((failures + count))

  log=$work/tb_reset_$netlist.log
  samples=$(value "reset samples" "$log")
  count=$(value "reset unknowns" "$log")
  [ "$samples" -gt 0 ] || { echo "$netlist reset test took no samples" >&2; exit 1; }
  echo "$netlist reset test: $count unknowns in $samples sampled outputs"
  unknowns=$((unknowns + count))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
