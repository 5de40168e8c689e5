#!/usr/bin/env bash
# Behavioural loop view
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="$root/build/behavioural"
mkdir -p "$out"
echo "behavioural: building the control RTL with its bench wrapper"
iverilog -g2012 -s ctrl_cosim -Pctrl_cosim.WIN1=4 -Pctrl_cosim.DIV_STEPS=0 -o "$out/ctrl_beh" \
  "$root/benches/common/ctrl_cosim.sv" "$root"/rtl/*.sv
cp "$root/benches/behavioural/loop_beh.sp" "$out/"
cd "$out"
printf 'set num_threads=1\nset norefvalue\n' > .spiceinit
echo "behavioural: running ngspice in build/behavioural"
ngspice -b loop_beh.sp > loop_beh.log 2>&1
grep -E '^t_lock_ns' loop_beh.log
