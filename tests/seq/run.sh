#!/bin/sh
# ============================================================================
# run.sh: sequencer cases in Icarus, failures as a figure
# ============================================================================
set -e
cd "$(dirname "$0")/../.."
make -s build/rtl/giraz_seq.vvp

kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p build/seq
iverilog -g2012 -s tb_seq -o build/seq/tb_seq.vvp tests/seq/tb_seq.sv rtl/giraz_seq.sv \
  build/rtl/sg13g2_stdcell_icarus.v "$kit/sg13g2_udp.v"
vvp -n build/seq/tb_seq.vvp > build/seq/tb_seq.log

# a missing summary line is a failure to run, never a pass
cat build/seq/tb_seq.log
count=$(sed -n 's/^seq failures: \([0-9][0-9]*\)$/\1/p' build/seq/tb_seq.log)
[ -n "$count" ] || { echo "no summary line from the sequencer bench" >&2; exit 1; }
echo "failures = $count"
