#!/usr/bin/env bash
# One view of the control decode through its testbench and power-up test: tb/bench.sh VIEW SOURCES...
set -euo pipefail

view=$1
shift
out=build/logic/$view
mkdir -p "$out"

# Each bench must print its figure exactly once. The rest of its log goes to stderr, without the
# figure line, because the sign-off reads both streams and the caller prints the figures it keeps.
for bench in ctrl_tb:failures ctrl_reset_tb:unknown_outputs; do
  name=${bench%%:*}
  figure=${bench#*:}

  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" "tb/$name.sv" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    exit 1
  fi
  vvp -n "$out/$name.vvp" > "$out/$name.log"
  grep -vE "^$figure = " "$out/$name.log" >&2 || true

  lines=$(grep -cE "^$figure = [0-9]+$" "$out/$name.log" || true)
  if [ "$lines" != 1 ]; then
    echo "tb/$name.sv printed $figure $lines times for the $view view" >&2
    exit 1
  fi
  sed -nE "s/^$figure = ([0-9]+)$/${figure}_$view = \1/p" "$out/$name.log"
done
