#!/usr/bin/env bash
# Installs what the benches, tests and tools need: Debian packages and a Python venv.
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in ngspice signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed on this machine" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is missing" >&2; exit 1; }

if ! python3 -m venv --help >/dev/null 2>&1 || ! command -v patch >/dev/null; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq python3-venv patch >/dev/null
fi

export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1
[ -x build/venv/bin/python ] || python3 -m venv build/venv
build/venv/bin/python -m pip install -q -r requirements.txt
touch build/venv/.installed
