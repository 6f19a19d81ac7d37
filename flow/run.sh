#!/bin/sh
# Sequencer RTL to routed layout through the stock ORFS flow, then one STA per corner.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}
mkdir -p "$work"

# stock flow, synthesis to 6_final
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log" >&2
  echo "flow: ORFS stopped, see $work/flow.log" >&2
  exit 1
}

# each corner's Liberty alone, as sign-off times it
results=$work/results/sky130hd/sequencer/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_n40C_1v60 fast:ff_100C_1v95; do
  name=${corner%%:*}
  STA_LIBERTY=$liberty/sky130_fd_sc_hd__${corner##*:}.lib \
  STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
  STA_REPORT=$work/sta_$name.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$name.log" 2>&1 || {
    tail -20 "$work/sta_$name.log" >&2
    echo "flow: STA at the $name corner failed, see $work/sta_$name.log" >&2
    exit 1
  }
done
echo "flow: done, reports in $work"
