#!/usr/bin/env bash
# Crevo set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# Install Debian packages
packages="make g++ rsync"
missing=$(for p in $packages; do dpkg -s "$p" >/dev/null 2>&1 || echo "$p"; done)
if [ -n "$missing" ]; then
  echo "setup: installing $missing"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# Install Python packages
python=${PYTHON:-python3}
if [ ! -x build/venv/bin/python ]; then
  echo "setup: making build/venv"
  "$python" -m venv --system-site-packages build/venv
fi
build/venv/bin/python -m pip install -q --disable-pip-version-check -r scripts/requirements.txt

# Check the machine's EDA tools
for tool in ngspice verilator iverilog yosys openroad signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; Crevo needs the chip machine's EDA tools" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
[ -f /usr/local/share/ngspice/scripts/vlnggen ] || { echo "setup: ngspice has no vlnggen script, so d_cosim can't be built" >&2; exit 1; }
echo "setup: done"
