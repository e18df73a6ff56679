#!/usr/bin/env bash
# Build the SAR control through the kit's stock ORFS flow into build/flow, from scratch.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/flow
rm -rf "$out"
mkdir -p "$out"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
"${PYTHON:-python3}" "$root/flow/allowance.py" | tee "$out/allowance.log"
# ORFS's own Makefile is not safe to run in parallel, so it runs alone, whatever jobs and
# variables the calling make passes down.
MAKEFLAGS= MFLAGS= make -j1 -C "${FLOW_HOME:-/opt/orfs/flow}" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  BOULE_ROOT="$root" BOULE_TIMES="$out/allowance.tcl" finish > "$out/orfs.log" 2>&1 \
  || { tail -40 "$out/orfs.log" >&2; echo "flow: ORFS failed, see $out/orfs.log" >&2; exit 1; }
echo "flow: finished in $out"
