#!/bin/sh
# uvtspcslice set-up: Python venv with pinned packages, and a check of the EDA tools.
# Idempotent: a second run only re-checks (a few seconds). Called by `make` and `make test`.
set -eu
cd "$(dirname "$0")/.."
PY=${PYTHON:-python3.11}
VENV=.venv
STAMP=$VENV/.setup-done

if ! command -v "$PY" >/dev/null 2>&1; then
  echo "error: $PY not found; install Python 3.11 (apt-get install python3.11 python3.11-venv) or set PYTHON=" >&2
  exit 1
fi

# Debian packages: on the 'chip' machine kind the EDA tools come with the machine
# (see README). Only add what is missing and installable from Debian.
need_apt=""
"$PY" -c "import venv, ensurepip" 2>/dev/null || need_apt="$need_apt python3.11-venv"
if [ -n "$need_apt" ]; then
  if [ "$(id -u)" = 0 ]; then apt-get update -qq && apt-get install -y -qq $need_apt;
  else echo "error: missing Debian packages:$need_apt (sudo apt-get install$need_apt)" >&2; exit 1; fi
fi

if [ ! -f "$STAMP" ] || [ setup/requirements.lock -nt "$STAMP" ] || [ pyproject.toml -nt "$STAMP" ]; then
  echo "setup: creating $VENV with pinned packages (setup/requirements.lock)"
  "$PY" -m venv "$VENV"
  "$VENV/bin/python" -m pip install -q --upgrade pip==23.2.1
  "$VENV/bin/python" -m pip install -q -r setup/requirements.lock
  "$VENV/bin/python" -m pip install -q --no-deps -e .
  "$VENV/bin/python" -m pip check
  touch "$STAMP"
fi

# Tools the checks run (installed with the machine; a missing one is named here).
missing=""
for t in ngspice magic iverilog vvp klayout sta yosys openroad; do
  command -v $t >/dev/null 2>&1 || missing="$missing $t"
done
KPY=${PYTHON_EXE:-/opt/eda/bin/python}
[ -x "$KPY" ] || missing="$missing $KPY(kit-python)"
PDKR=${PDK_ROOT:-/opt/pdk}
[ -d "$PDKR/ihp-sg13g2" ] || missing="$missing $PDKR/ihp-sg13g2(PDK)"
FH=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FH/Makefile" ] || missing="$missing $FH(OpenROAD-flow-scripts, set FLOW_HOME)"
if [ -n "$missing" ]; then
  echo "error: missing tools or kit:$missing -- see README 'Machine'" >&2
  exit 1
fi
echo "setup: ok ($VENV, tools: ngspice magic iverilog klayout sta yosys openroad, ORFS $FH, kit $PDKR/ihp-sg13g2)"
