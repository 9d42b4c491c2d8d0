#!/bin/sh
# Driver-cell netlists, Liberty and Verilog for every cell and corner
set -eu
cd "$(dirname "$0")"
sh scripts/setup.sh
.venv/bin/farad-window netlists
.venv/bin/farad-window characterise "$@"
echo "build: done; judge it with: signoff run signoff/sram.toml"
