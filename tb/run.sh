#!/usr/bin/env bash
# Control decode's testbench and power-up test in Icarus, on the RTL and on the channel's kit-cell netlist
set -euo pipefail

kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p build/logic

rtl=$(tb/bench.sh rtl rtl/ctrl.sv)

# the supply pins stay in, so a cell on the wrong rail reads X
python3 tb/spice_netlist.py spice/ctrl.spice > build/logic/ctrl_spice.v
spice=$(tb/bench.sh spice -DFUNCTIONAL -DUSE_POWER_PINS -DUNIT_DELAY=#1 \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" build/logic/ctrl_spice.v)

printf '%s\n%s\n' "$rtl" "$spice"
for figure in failures unknown_outputs; do
  printf '%s\n%s\n' "$rtl" "$spice" | awk -v figure="$figure" '
    index($1, figure "_") == 1 { sum += $3; views++ }
    END { if (views != 2) exit 1; print figure " = " sum }'
done
