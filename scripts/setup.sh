#!/bin/sh
# NEVA-BIAS set-up
set -eu
cd "$(dirname "$0")/.."

# Install missing system tools
missing=""
for tool in verilator; do
  command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq $missing
else
  echo "setup: verilator is installed"
fi

# Install the Python packages only when one is missing, so a ready machine asks no registry
if python3 scripts/requirements_met.py requirements.txt; then
  echo "setup: every package of requirements.txt is installed"
else
  echo "setup: installing requirements.txt"
  python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
  python3 scripts/requirements_met.py requirements.txt
fi
