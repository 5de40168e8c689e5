#!/usr/bin/env bash
# The project's tests: the whole sign-off run, the pending list it leaves open, and pytest.
# Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on
# signoff/pending (printed below with its reasons). SIGNOFF FAIL or ERROR fails this script.
set -uo pipefail
cd "$(dirname "$0")/.."
echo "== signoff/pending: rows not met or not built yet"
cat signoff/pending
echo "== signoff run signoff/megdel.toml"
signoff run signoff/megdel.toml 2>&1 | tee build-signoff.log
rc=${PIPESTATUS[0]}
last=$(grep -v '^[[:space:]]*$' build-signoff.log | tail -1)
rm -f build-signoff.log
case "$last" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
  *) echo "test: signoff ended with: $last (exit $rc)"; exit 1;;
esac
[ "$rc" -eq 0 ] || { echo "test: signoff exited $rc"; exit 1; }
echo "== pytest"
python3 -m pytest -q tests
