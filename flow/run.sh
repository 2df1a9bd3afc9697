#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${FLOW_WORK:-$root/build/flow}"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
for tool in yosys openroad klayout make; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

case "$work" in
    "" | / | "$root") fail "FLOW_WORK=$work is no run folder" ;;
esac

# FRESH RUN
# ORFS keeps its own results between runs, so every run starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish >"$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; fail "the ORFS flow stopped, see $work/flow.log"; }
echo "flow: finished in $work"
