#!/bin/bash
set -eu -o pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUTDIR" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Run from OUTDIR, so that whatever a tool writes to its working folder stays there.
cd "$out"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$out" \
  FLOW_VARIANT=base \
  2>&1 | tee "$out/flow.log"
