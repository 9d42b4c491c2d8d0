#!/bin/sh
# Environment set-up
set -eu
cd "$(dirname "$0")/.."

# Use Debian's Python: a pyenv shim needs a HOME, which CI does not give
python=/usr/bin/python3
[ -x "$python" ] || python=$(command -v python3)

# Install the Debian packages that are missing
missing=""
"$python" -c "import ensurepip, venv" 2>/dev/null || missing="$missing python3-venv"
command -v patch >/dev/null || missing="$missing patch"
command -v git >/dev/null || missing="$missing git"
if [ -n "$missing" ]; then
    echo "setup: apt-get install$missing"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# Check the EDA tools, which come with the machine
for tool in ngspice yosys sta magic klayout signoff; do
    command -v "$tool" >/dev/null || { echo "setup: error: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/${PDK:-sky130A}" ] || {
    echo "setup: error: PDK_ROOT must point at the folder that holds ${PDK:-sky130A}" >&2; exit 1; }

# Create the virtual environment and install the kit into it
if [ ! -x .venv/bin/python ]; then
    echo "setup: creating .venv with $python"
    "$python" -m venv .venv
fi
.venv/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"
echo "setup: done"
