#!/bin/sh
# Environment set-up
set -eu
cd "$(dirname "$0")/.."

# Use Debian's Python: a pyenv shim needs a HOME, which CI does not give
python=/usr/bin/python3
[ -x "$python" ] || python=$(command -v python3)

# Install the Debian packages that are missing, among them the solver's PETSc, hypre and Open MPI
missing=""
"$python" -c "import ensurepip, venv" 2>/dev/null || missing="$missing python3-venv"
command -v patch >/dev/null || missing="$missing patch"
command -v git >/dev/null || missing="$missing git"
for package in python3-petsc4py python3-mpi4py openmpi-bin; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    echo "setup: apt-get install$missing"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $missing
fi

# Check the EDA tools, which come with the machine
for tool in ngspice yosys sta magic netgen klayout signoff mpirun; do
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

# Show the venv Debian's petsc4py and mpi4py, which are built against its PETSc, hypre and Open MPI
site=$(.venv/bin/python -c "import sysconfig; print(sysconfig.get_paths()['purelib'])")
petsc=""
for folder in /usr/lib/petscdir/petsc*/*-real/lib/python3/dist-packages; do
    [ -d "$folder/petsc4py" ] && petsc=$folder
done
[ -n "$petsc" ] || { echo "setup: error: python3-petsc4py installed no petsc4py under /usr/lib/petscdir" >&2; exit 1; }
echo "$petsc" > "$site/debian_petsc4py.pth"
ln -sfn /usr/lib/python3/dist-packages/mpi4py "$site/mpi4py"
.venv/bin/python -c "from petsc4py import PETSc; from mpi4py import MPI" || {
    echo "setup: error: the venv cannot import petsc4py and mpi4py; install python3-petsc4py, python3-mpi4py" \
         "and openmpi-bin" >&2; exit 1; }
echo "setup: done"
