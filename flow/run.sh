#!/bin/sh
# necia_ctrl through the stock OpenROAD flow from clean, then its figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc needs TMPDIR and TERM
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 all generate_abstract > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/necia_ctrl/base
cp "$results/6_final.gds" necia_ctrl.gds
cp "$results/necia_ctrl.lef" necia_ctrl.lef
cp "$results/6_final.v" necia_ctrl.v
cp "$results/necia_ctrl_slow.lib" "$results/necia_ctrl_fast.lib" .

tclsh "$root/flow/figures.tcl" "$work"
