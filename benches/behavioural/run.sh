#!/usr/bin/env bash
# Runs the behavioural loop view (ideal blocks, not signed off) in build/behavioural and
# prints its lock time. Needs ngspice and Icarus Verilog only (no kit).
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="$root/build/behavioural"
mkdir -p "$out"
iverilog -g2012 -o "$out/seq_beh" "$root/benches/common/seq_beh.v"
cp "$root/benches/behavioural/loop_beh.sp" "$out/"
cd "$out"
printf 'set num_threads=1\nset norefvalue\n' > .spiceinit
ngspice -b loop_beh.sp > loop_beh.log 2>&1
grep -E '^t_lock_ns' loop_beh.log
