#!/usr/bin/env bash
# Stock OpenROAD flow of the conversion control, then OpenSTA on the final design
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# signoff gives each run its own folder
work=${SIGNOFF_DIR:-$root/build}/flow
platform=ihp-sg13g2
design=conversion_control
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
[ -d "$FLOW_HOME/platforms/$platform" ] || { echo "missing platform $platform under $FLOW_HOME"; exit 1; }

rm -rf "$work"
mkdir -p "$work"

# Flow, on two threads
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed, see $work/flow.log"; exit 1; }

results=$work/results/$platform/$design/base
platform_dir=$FLOW_HOME/platforms/$platform

# Sign-off timing, one Liberty corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc REPORT=$work/sta_$corner.txt \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { cat "$work/sta_$corner.log"; echo "OpenSTA failed at $corner"; exit 1; }
done

# Design rules of the final layout
ODB=$results/6_final.odb REPORT=$work/final_drc.rpt SUMMARY=$work/final_drc.txt \
  openroad -no_init -no_splash -threads 2 -exit "$root/flow/drc.tcl" > "$work/drc.log" 2>&1 \
  || { cat "$work/drc.log"; echo "DRC check failed"; exit 1; }

tclsh "$root/flow/figures.tcl" "$work/sta_slow.txt" "$work/sta_fast.txt" "$work/final_drc.rpt" "$work/final_drc.txt"
