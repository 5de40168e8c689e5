#!/usr/bin/env bash
# Installs what Megdel's benches and tests use on a fresh machine of this project's kind.
# The machine image brings ngspice, Icarus Verilog, the IHP SG13G2 kit and `signoff`;
# this checks they are there and installs the Python packages (requirements.txt).
set -euo pipefail
cd "$(dirname "$0")/.."
missing=()
for tool in ngspice iverilog vvp signoff patch; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  # patch comes from Debian; the others come with the machine image and cannot be installed here
  if [[ " ${missing[*]} " == *" patch "* ]]; then
    apt-get update -qq && apt-get install -y -qq patch >/dev/null
  fi
  for tool in "${missing[@]}"; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is missing (it comes with the machine image)"; exit 1; }
  done
fi
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is not in \$PDK_ROOT"; exit 1; }
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
