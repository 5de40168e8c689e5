#!/usr/bin/env bash
# Control logic checks
set -uo pipefail
cd "$(dirname "$0")/.."

rtl_dir=${1:-rtl}
build_dir=${2:-build/rtl}
mkdir -p "$build_dir"
sources=("$rtl_dir"/*.sv)
[ -e "${sources[0]}" ] || { echo "rtl_check: no SystemVerilog sources in $rtl_dir"; exit 1; }
for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null 2>&1 || { echo "rtl_check: $tool is missing"; exit 1; }
done

# reset test in Icarus
echo "rtl_check: Icarus reset test on $rtl_dir"
if ! iverilog -g2012 -o "$build_dir/reset_tb.vvp" "${sources[@]}" tests/rtl/reset_tb.sv \
     > "$build_dir/iverilog.log" 2>&1; then
  cat "$build_dir/iverilog.log"
  echo "rtl_check: FAIL (Icarus did not compile the RTL)"
  exit 1
fi
vvp -n "$build_dir/reset_tb.vvp" > "$build_dir/reset_tb.log" 2>&1
reset_rc=$?
cat "$build_dir/reset_tb.log"
if [ "$reset_rc" -ne 0 ] || ! grep -q '^reset_tb: PASS$' "$build_dir/reset_tb.log"; then
  echo "rtl_check: FAIL (reset test)"
  exit 1
fi

# synthesis with no latch
echo "rtl_check: yosys synthesis of megdel_ctrl (read_slang)"
yosys -l "$build_dir/yosys.log" -q -p "
  read_slang ${sources[*]} --top megdel_ctrl;
  synth -top megdel_ctrl;
  tee -o $build_dir/latches.txt select -list t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*;
  select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*;
  tee -o $build_dir/stat.txt stat" > /dev/null 2>&1
synth_rc=$?
if [ "$synth_rc" -ne 0 ]; then
  grep -iE 'error|assertion' "$build_dir/yosys.log" | head -20
  [ -s "$build_dir/latches.txt" ] && { echo "rtl_check: latches:"; cat "$build_dir/latches.txt"; }
  echo "rtl_check: FAIL (synthesis or latch check, log in $build_dir/yosys.log)"
  exit 1
fi
grep -E '^ +[0-9]+ +(cells|\$_DFF)' "$build_dir/stat.txt" | sed 's/^ */rtl_check:   /'
echo "rtl_check: no latch"
echo "rtl_check: PASS"
