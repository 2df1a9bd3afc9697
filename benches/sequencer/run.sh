#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
bench="$root/benches/sequencer"
rtl="$root/rtl/sequencer.sv"
out="${SIGNOFF_DIR:-$root/build/sequencer_bench}"
mkdir -p "$out"

fail() {
    echo "sequencer bench: $*" >&2
    exit 1
}

# TOOLS
for tool in verilator iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -f "$rtl" ] || fail "$rtl is missing"

# Print a figure once, or stop if the simulation did not print it exactly once.
figure() {
    local name="$1" log="$2" lines
    lines="$(grep -E "^$name = [0-9]+$" "$log" || true)"
    [ "$(printf '%s' "$lines" | grep -c .)" = 1 ] || fail "no single '$name = N' line in $log"
    echo "$lines"
}

# SELF-CHECKING BENCH
verilator --binary --timing -j 2 --x-assign unique --x-initial unique \
    --top-module tb_sequencer --Mdir "$out/verilator" -o tb_sequencer \
    "$bench/tb_sequencer.sv" "$rtl" >"$out/verilator_build.log" 2>&1 \
    || { tail -n 30 "$out/verilator_build.log" >&2; fail "Verilator build failed, see $out/verilator_build.log"; }

# Uninitialised state is randomised with a fixed seed, so the bench relies on the reset alone.
"$out/verilator/tb_sequencer" +verilator+seed+1 +verilator+rand+reset+2 \
    >"$out/tb_sequencer.log" 2>"$out/tb_sequencer.err" \
    || { cat "$out/tb_sequencer.err" >&2; fail "tb_sequencer exited with an error"; }
grep -v '^- ' "$out/tb_sequencer.err" >&2 || true

# RESET TEST
iverilog -g2012 -Wall -o "$out/reset_test.vvp" "$bench/reset_test.sv" "$rtl" \
    >"$out/iverilog_build.log" 2>&1 \
    || { cat "$out/iverilog_build.log" >&2; fail "Icarus build failed"; }
vvp -n "$out/reset_test.vvp" >"$out/reset_test.log" 2>"$out/reset_test.err" \
    || { cat "$out/reset_test.err" >&2; fail "reset test exited with an error"; }
cat "$out/reset_test.err" >&2

# FIGURES
figure checks "$out/tb_sequencer.log"
figure failures "$out/tb_sequencer.log"
figure unknown_outputs "$out/reset_test.log"
