#!/bin/sh
set -e
cd "$(dirname "$0")/.."
work=${1:-build/seqflow}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/gibkeysram_seq.v"

# yosys-abc can hang under a long TMPDIR when TERM is unset
export TMPDIR=/tmp

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "seqflow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

cp "$work/results/ihp-sg13g2/gibkeysram_seq/base/6_final.v" "$work/gibkeysram_seq.v"
python3 -m measure.seqflow "$work"
