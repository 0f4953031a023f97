#!/bin/sh
# usage: flow/run.sh WORK_FOLDER [TARGET...]
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER [TARGET...]}")
shift
[ $# -gt 0 ] || set -- finish

case "$work/" in
  "$root"/build/*) ;;
  "$root"/*) echo "run.sh: $work is among the sources, use a folder under build/" >&2; exit 2 ;;
esac
mkdir -p "$work"

if ! make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
