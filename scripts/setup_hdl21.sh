#!/bin/sh
# Build the Hdl21 virtual environment (Iltri specification, section 3.1: the
# schematic views are Hdl21 modules, in an environment of their own).
# Idempotent: an environment that already imports hdl21, ihp_hdl21 and yaml at
# the pinned versions is left as it is.
#   scripts/setup_hdl21.sh [VENV]     (default: build/venv-hdl21, the path
#   iltri.schematic uses unless ILTRI_HDL21_VENV names another)
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
VENV=${1:-${ILTRI_HDL21_VENV:-$ROOT/build/venv-hdl21}}
PY=${PYTHON:-python3}
HDL21_VERSION=7.0.0
IHP_HDL21_VERSION=7.0.0

check() {
    "$VENV/bin/python" - "$HDL21_VERSION" "$IHP_HDL21_VERSION" <<'PYEOF'
import sys
from importlib.metadata import version
import hdl21, ihp_hdl21, yaml  # noqa: F401
want = {"hdl21": sys.argv[1], "ihp-hdl21": sys.argv[2]}
for pkg, v in want.items():
    if version(pkg) != v:
        raise SystemExit(f"{pkg} {version(pkg)} != {v}")
PYEOF
}

if [ -x "$VENV/bin/python" ] && check 2>/dev/null; then
    echo "setup_hdl21: $VENV ready"
    exit 0
fi
"$PY" -m venv "$VENV"
"$VENV/bin/pip" install --quiet "ihp-hdl21==$IHP_HDL21_VERSION" "hdl21==$HDL21_VERSION" pyyaml
check
echo "setup_hdl21: $VENV installed"
