#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : remcdr_ctrl through the stock ORFS flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
[[ -f $FLOW_HOME/Makefile ]] || { echo "run.sh: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

# Tools write their settings under HOME, so it is kept inside the run folder.
# abc hangs with a long TMPDIR.
mkdir -p "$work/home"
export HOME=$work/home
export TMPDIR=/tmp

# Every run starts from an empty work folder
rm -rf "$work"/{logs,objects,reports,results}

# A parent make (make check) passes its -j and jobserver down, and the
# flow's Makefile is not safe in parallel, so its stages would race.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# Six threads route the same 6_final.def as two, byte for byte, in 13
# minutes instead of 22 alone; in CI the flow starts after most of the
# simulations, when the cores are free (failures 7.12).
make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    REMCDR_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=6 \
    finish
