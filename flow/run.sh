#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/mica_seq/base
logs=$work/logs/ihp-sg13g2/mica_seq/base
libraries=${FLOW_HOME:-}/platforms/ihp-sg13g2/lib

fail() {
  echo "error: $*"
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"

# yosys-abc needs a writable TMPDIR when HOME is empty
export TMPDIR=/tmp

# place and route from scratch
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" >"$work/make.log" 2>&1 ||
  fail "flow stopped, see build/flow/make.log"

# slack at each corner
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/mica_seq.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" >"$work/slack_$corner.log" 2>&1 ||
    fail "slack session of the $corner corner stopped, see build/flow/slack_$corner.log"
done

# cpu of this shell and every child so far
times >"$work/times.txt"

cd "$root"
python3 -m mica.flowfigures --slow "$work/slack_slow.log" --fast "$work/slack_fast.log" \
  --route "$logs/5_2_route.json" --times "$work/times.txt"
