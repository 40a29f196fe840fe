#!/bin/sh
# ============================================================================
# run.sh: sequencer through the stock OpenROAD flow
# ============================================================================
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
kept=$work
start=$(date +%s)

# The stock flow and OpenROAD's source split paths at white space. A project
# whose path holds one is read through a link in /tmp, the flow works beside
# that link, and its folder is moved to build/flow on exit.
case $root in
  *[[:space:]]*)
    scratch=$(mktemp -d /tmp/giraz-flow.XXXXXX)
    ln -s "$root" "$scratch/root"
    root=$scratch/root
    work=$scratch/flow
    rm -rf "$kept"
    trap 'if [ -d "$work" ]; then mkdir -p "$(dirname "$kept")"; mv "$work" "$kept"; fi; rm -rf "$scratch"' EXIT ;;
esac

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT GIRAZ_ROOT="$root" TMPDIR=/tmp

# Port budgets take the mean clock arrival from signoff's own helper.
signoff_bin=$(command -v signoff) || { echo "signoff is not installed" >&2; exit 1; }
GIRAZ_ARRIVAL_TCL=$(dirname "$(dirname "$(readlink -f "$signoff_bin")")")/sdc.tcl
[ -f "$GIRAZ_ARRIVAL_TCL" ] || { echo "no $GIRAZ_ARRIVAL_TCL" >&2; exit 1; }
export GIRAZ_ARRIVAL_TCL

rm -rf "$work"
mkdir -p "$work/sta"

# ---- power grid on VDD_SEQ ----------------------------------------------------------
# The platform's grid script is copied with the cells' supply renamed VDD_SEQ,
# the net that pgate's header switches, so the block's supply pin takes that name.
platform_pdn=$FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl
sed -e 's/-net {VDD}/-net {VDD_SEQ}/' -e 's/-power {VDD}/-power {VDD_SEQ}/' \
  "$platform_pdn" > "$work/pdn.tcl"
renamed=$(grep -c 'VDD_SEQ' "$work/pdn.tcl" || true)
[ "$renamed" -eq 4 ] || { echo "$platform_pdn: expected 4 VDD nets to rename, found $renamed" >&2; exit 1; }
export GIRAZ_PDN_TCL="$work/pdn.tcl"

# ---- stock flow -------------------------------------------------------------------
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     FLOW_VARIANT=base NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the flow stopped, see $kept/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/giraz_seq/base
logs=$work/logs/ihp-sg13g2/giraz_seq/base
reports=$work/reports/ihp-sg13g2/giraz_seq/base

# ---- final timing, one corner a session -------------------------------------------
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if [ "$corner" = slow ]; then
    export GIRAZ_ANTENNA="$work/sta/antenna.rpt"
  else
    unset GIRAZ_ANTENNA
  fi
  GIRAZ_CORNER=$corner GIRAZ_LIB=$lib GIRAZ_ODB=$results/6_final.odb \
  GIRAZ_SPEF=$results/6_final.spef GIRAZ_SDC=$root/flow/giraz_seq.sdc \
  GIRAZ_REPORT=$work/sta/$corner.txt \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/sta.tcl" > "$work/sta/$corner.log" 2>&1 ||
    { tail -n 20 "$work/sta/$corner.log" >&2; exit 1; }
done

# ---- figures ----------------------------------------------------------------------
python3 "$root/flow/flow_figures.py" \
  --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
  "$work/sta/slow.txt" "$work/sta/fast.txt"

echo "flow wall time: $(( $(date +%s) - start )) s"
