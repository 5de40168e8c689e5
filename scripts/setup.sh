#!/usr/bin/env bash
# Megdel machine setup
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
  echo "setup: $*" >&2
  exit 1
}

# Refuse to guess where the kit or the home folder is
[ -n "${HOME:-}" ] || fail "HOME is not set; set it to a writable folder and run again"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "no ihp-sg13g2 kit in \$PDK_ROOT ($PDK_ROOT)"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set; set it to OpenROAD-flow-scripts' flow folder"
[ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] || fail "no ihp-sg13g2 platform in \$FLOW_HOME ($FLOW_HOME)"

# Install the Debian packages that are missing
declare -A debian=([patch]=patch [make]=make [git]=git)
wanted=()
for tool in "${!debian[@]}"; do
  command -v "$tool" >/dev/null 2>&1 || wanted+=("${debian[$tool]}")
done
if [ ${#wanted[@]} -gt 0 ]; then
  echo "setup: installing ${wanted[*]} with apt-get"
  [ "$(id -u)" -eq 0 ] || fail "apt-get needs root to install ${wanted[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${wanted[@]}" >/dev/null
fi

# Check the tools that come with the machine image
# These are not taken from Debian because the benches rely on the image's own builds (ngspice 45 with d_cosim, yosys with read_slang built in).
for tool in ngspice iverilog vvp yosys openroad magic netgen klayout signoff python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is missing; it comes with the machine image and cannot be installed here"
done
echo "setup: ngspice, Icarus Verilog, yosys, OpenROAD, Magic, Netgen, KLayout, signoff, the kit and the flow scripts are present"

# Install the Python packages
echo "setup: installing requirements.txt with pip"
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
echo "setup: done"
