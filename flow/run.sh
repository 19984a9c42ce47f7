#!/usr/bin/env bash
# Control decode through the stock OpenROAD flow, then its timing, routing and netlist figures
set -euo pipefail

root=$(pwd)
work=build/flow
results=$work/results/sky130hd/ctrl/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# a fresh work folder, so that nothing stale from an earlier configuration is reused
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$root/$work" \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  exit 1
fi

# each corner timed on its own, with only its Liberty loaded
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  if ! RESULTS=$results CORNER=$name LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
      SDC=flow/ctrl/constraint.sdc openroad -no_init -threads 1 -exit flow/sta.tcl \
      > "$work/sta_$name.log" 2>&1; then
    tail -n 20 "$work/sta_$name.log" >&2
    exit 1
  fi
done

python3 flow/figures.py "$work"

# the routed netlist through the same testbench as the RTL
tb/bench.sh routed -DFUNCTIONAL -DUNIT_DELAY=#1 "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$results/6_final.v"
