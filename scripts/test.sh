#!/usr/bin/env bash
# Megdel tests
set -uo pipefail
cd "$(dirname "$0")/.."

fail() {
  echo "test: $*" >&2
  exit 1
}

[ -n "${HOME:-}" ] || fail "HOME is not set; set it to a writable folder and run again"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2"

# Show what is still open
echo "== signoff/pending"
cat signoff/pending || fail "signoff/pending cannot be read"

# Find every configuration
configs=()
for config in signoff/*.toml; do
  case "$config" in
    *.limits.toml) ;;
    *) [ -f "$config" ] && configs+=("$config") ;;
  esac
done
[ ${#configs[@]} -gt 0 ] || fail "no configuration in signoff/"

mkdir -p build/test
# Draw every cell from its script and compare it with the committed view
# Magic stamps the time into each file, so that line is left out of the comparison, and the
# committed files are put back whatever the result. make layout also builds the GDS that
# signoff/pd.toml names for the cells with resistors.
echo "== make layout"
mags=(layout/*.mag)
[ -f "${mags[0]}" ] || fail "no committed layout/*.mag"
for mag in "${mags[@]}"; do
  cp "$mag" "build/test/$(basename "$mag").committed" || fail "$mag cannot be read"
done
make -s layout > build/test/layout.log 2>&1
layout_rc=$?
for mag in "${mags[@]}"; do
  name=$(basename "$mag")
  grep -v '^timestamp' "$mag" > "build/test/$name.built"
  cp "build/test/$name.committed" "$mag"
done
[ $layout_rc -eq 0 ] || fail "make layout failed (build/test/layout.log)"
for mag in "${mags[@]}"; do
  name=$(basename "$mag")
  # A script that stops early leaves the old view in place, so its closing line must be there
  grep -q "^${name%.mag}.tcl: .* Magic DRC: " build/test/layout.log || fail "layout/${name%.mag}.tcl did not finish (build/test/layout.log)"
  if ! grep -v '^timestamp' "build/test/$name.committed" | diff -q - "build/test/$name.built" >/dev/null; then
    fail "$mag is not what layout/${name%.mag}.tcl draws: run make layout and commit the file"
  fi
  echo "test: $mag is what layout/${name%.mag}.tcl draws"
done

# Run every configuration whole, side by side
# The detector's configuration is short, so it runs while the loop benches of megdel.toml hold
# most of the cores instead of after them. Every run keeps the same priority, because signoff's
# time-outs are in wall time and a starved run would reach them.
pids=()
for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  log="build/test/signoff-$name.log"
  echo "== signoff run $config (log $log)"
  ( signoff run "$config" > "$log" 2>&1; echo $? > "$log.rc" ) &
  pids+=($!)
done
# The project's own tests run beside them
echo "== pytest (log build/test/pytest.log)"
( python3 -m pytest -q tests > build/test/pytest.log 2>&1; echo $? > build/test/pytest.log.rc ) &
pids+=($!)
for pid in "${pids[@]}"; do
  wait "$pid"
done

failed=()
for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  log="build/test/signoff-$name.log"
  echo "== signoff run $config"
  cat "$log"
  rc=$(cat "$log.rc" 2>/dev/null || echo missing)
  last=$(grep -v '^[[:space:]]*$' "$log" | tail -n 1)
  # Only PASS, or OPEN with every failing item pending, is accepted
  if ! [[ "$last" =~ ^SIGNOFF\ (PASS|OPEN)([^A-Za-z_]|$) ]]; then
    echo "test: $config ended with '$last' (exit $rc)"
    failed+=("$config")
  elif [ "$rc" != 0 ]; then
    echo "test: $config ended with '$last' but exited $rc"
    failed+=("$config")
  else
    echo "test: $config: $last"
  fi
done

# Show where the CPU time went, from the runs' own logs
echo "== CPU-minutes of the megdel run (scripts/cpu_table.py)"
python3 scripts/cpu_table.py build/signoff/megdel || failed+=("scripts/cpu_table.py")

echo "== pytest"
cat build/test/pytest.log
pytest_rc=$(cat build/test/pytest.log.rc 2>/dev/null || echo missing)
[ "$pytest_rc" = 0 ] || failed+=("pytest (exit $pytest_rc)")

if [ ${#failed[@]} -gt 0 ]; then
  echo "test: failed: ${failed[*]}"
  exit 1
fi
echo "test: every configuration ended PASS or OPEN, and pytest passed"
