#!/bin/sh
# Driver-cell netlists, Liberty and Verilog for every cell and corner, then the default study.
# Give --cells first to build the cells only (CI does); other arguments go to the characterisation.
set -eu
cd "$(dirname "$0")"
study=yes
if [ "${1:-}" = "--cells" ]; then
    study=no
    shift
fi
sh scripts/setup.sh
.venv/bin/farad-window netlists
.venv/bin/farad-window characterise "$@"
echo "build: cells done; judge them with: signoff run signoff/sram.toml"
if [ "$study" = yes ]; then
    echo "build: the default study, about 2 hours on 8 cores and 23 GB; stop it and run ./build.sh again to go on"
    .venv/bin/farad-window study studies/default.toml
    echo "build: the default study's report is build/runs/default/report.md"
fi
