#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=$(realpath -m "${1:?usage: flow/run.sh FOLDER}")
root=$(dirname "$here")
case "$out/" in
    "$root"/build/*) ;;
    "$FLOW_HOME"/* | "$root"/*) echo "flow/run.sh: $out lies inside ORFS or the sources"; exit 1 ;;
esac

# Yosys's abc hangs with TERM unset or dumb and with a long TMPDIR.
export TMPDIR=/tmp
[ "${TERM:-dumb}" = dumb ] && export TERM=xterm

rm -rf "$out"/{logs,objects,reports,results}
mkdir -p "$out"
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out"
