#!/usr/bin/env bash
# logic_sim: build and run the self-checking decoder bench (rtl/tb/thr_decoder_tb.sv) with Icarus
# on the RTL (rtl/thr_decoder.sv) and on the Yosys gate netlist (build/rtl/thr_decoder.v) over the
# kit's sky130_fd_sc_hd cell models (FUNCTIONAL, unit delay). Prints one final line
# `failures = N`, the sum of both runs. If a build or run fails, or a bench does not print its own
# `failures = N` line, it prints no such line and exits non-zero. Logs: build/logic_sim/.
# Run from anywhere; it works from the repository root. `make logic-sim` builds the netlist first.
set -u -o pipefail
cd "$(dirname "$0")/.." || exit 2

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
NETLIST=build/rtl/thr_decoder.v
OUT=build/logic_sim
TB=rtl/tb/thr_decoder_tb.sv

die() { echo "logic_sim: error: $*" >&2; exit 1; }

[ -s "$NETLIST" ] || die "$NETLIST is missing: build it first (make build/rtl/thr_decoder.v)"
for f in "$TB" rtl/thr_decoder.sv "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"; do
  [ -s "$f" ] || die "$f is missing"
done
command -v iverilog >/dev/null && command -v vvp >/dev/null || die "iverilog/vvp not on PATH"
mkdir -p "$OUT" || die "cannot create $OUT"

# run_variant NAME SOURCES... : build, run, and set $n to the bench's failure count
run_variant() {
  local name=$1; shift
  rm -f "$OUT/$name.vvp" "$OUT/$name.log"
  iverilog -g2012 -Wall -Wno-timescale -o "$OUT/$name.vvp" "$@" > "$OUT/$name.build.log" 2>&1 \
    || { cat "$OUT/$name.build.log" >&2; die "$name: iverilog failed"; }
  vvp -n "$OUT/$name.vvp" > "$OUT/$name.log" 2>&1 \
    || { tail -20 "$OUT/$name.log" >&2; die "$name: vvp exited non-zero"; }
  local lines
  lines=$(grep -cE '^failures = [0-9]+$' "$OUT/$name.log")
  [ "$lines" = 1 ] || { tail -20 "$OUT/$name.log" >&2; die "$name: bench printed $lines failure counts, not 1"; }
  grep -qiE '^(error|.*: error)|^FATAL|^ERROR' "$OUT/$name.log" \
    && { tail -20 "$OUT/$name.log" >&2; die "$name: simulator reported an error"; }
  n=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$OUT/$name.log")
  grep '^FAIL' "$OUT/$name.log" | head -20
  echo "logic_sim: $name: $n failed checks ($(sed -nE 's/^checks run: //p' "$OUT/$name.log") run), log $OUT/$name.log"
}

run_variant rtl "$TB" rtl/thr_decoder.sv
n_rtl=$n
run_variant gate -DFUNCTIONAL -DUNIT_DELAY=#1 "$TB" "$NETLIST" "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"
n_gate=$n
echo "failures = $((n_rtl + n_gate))"
