#!/bin/sh
# Project tests
set -eu
cd "$(dirname "$0")"
sh scripts/setup.sh
.venv/bin/python -m pytest -ra "$@"
