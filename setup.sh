#!/usr/bin/env bash
# what the make targets and CI need beyond the EDA tools and the PDK: make, g++ for Verilator's
# library, and the Python packages for the tests, the layout scripts and the plots
set -euo pipefail
cd "$(dirname "$0")"

export DEBIAN_FRONTEND=noninteractive
apt-get install -y -q make g++ > /dev/null || { apt-get update -q > /dev/null && apt-get install -y -q make g++ > /dev/null; }

# the layout scripts run under PYTHON_EXE where it names KLayout's Python
for python in python3 ${PYTHON_EXE:-}; do
  "$python" -m pip install -q --disable-pip-version-check -r requirements.txt
done
