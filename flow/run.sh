#!/bin/sh
# Runs tsense_ctrl through the stock ORFS Makefile into the work folder given as the only argument.
set -eu

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad sta yosys klayout; do
  command -v "$tool" > /dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Results of an earlier run would let make skip steps after a change of config.mk, so every run
# starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish
