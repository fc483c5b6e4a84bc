#!/usr/bin/env bash
# logic_flow: the threshold decoder through OpenROAD-flow-scripts' stock flow ($FLOW_HOME,
# sky130hd), from the project's own gate netlist (build/rtl/thr_decoder.v), then the kit's
# KLayout DRC of the routed GDS. flow/config.mk and flow/thr_decoder.sdc set it up;
# flow/flow_report.py reads the reports and prints `violations = N`, `slack_slow_ns = X` and
# `slack_fast_ns = Y`. Exits non-zero if the flow fails or a report is missing or unread.
# Run folder: build/flow (emptied first); the flow's own log: build/flow/flow.log.
# Run from anywhere; `make flow` builds the netlist first. LOGIC_FLOW_CORES: threads (default 2).
set -u -o pipefail
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
WORK=$ROOT/build/flow
NETLIST=build/rtl/thr_decoder.v

die() { echo "logic_flow: error: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
[ -s "$NETLIST" ] || die "$NETLIST is missing: build it first (make build/rtl/thr_decoder.v)"
for t in openroad klayout make python3; do command -v "$t" >/dev/null || die "$t is not on PATH"; done

rm -rf "$WORK" && mkdir -p "$WORK" || die "cannot empty $WORK"

# The platform's DRC deck asks for four threads; a run-time copy with one (the project runs on at
# most two cores, and KLayout's DRC is run on one thread on this machine).
DRC_DECK=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
[ -s "$DRC_DECK" ] || die "$DRC_DECK is missing"
sed 's/^threads([0-9]*)/threads(1)/' "$DRC_DECK" > "$WORK/sky130hd_1thread.lydrc"
grep -q '^threads(1)$' "$WORK/sky130hd_1thread.lydrc" || die "no threads() line to set in $DRC_DECK"

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
    NUM_CORES="${LOGIC_FLOW_CORES:-2}" KLAYOUT_DRC_FILE="$WORK/sky130hd_1thread.lydrc" \
    finish drc > "$WORK/flow.log" 2>&1 \
  || { tail -30 "$WORK/flow.log" >&2; die "the flow failed (log $WORK/flow.log)"; }
echo "logic_flow: flow and DRC took $(( $(date +%s) - start )) s (log $WORK/flow.log)"

D=sky130hd/thr_decoder/base
python3 flow/flow_report.py --netlist "$NETLIST" \
    --reports "$WORK/reports/$D" --results "$WORK/results/$D" --logs "$WORK/logs/$D" \
  || die "the flow's reports failed to read (above)"
