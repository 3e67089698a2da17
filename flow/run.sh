#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.." || exit 1
root=$PWD

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in openroad yosys klayout; do
  command -v "$tool" > /dev/null || fail "$tool is missing"
done
[ -x build/bin/flowreport ] || fail "build/bin/flowreport is missing (make all)"

threads=${OMP_NUM_THREADS:-1}
case $threads in
  '' | *[!0-9]* | 0) fail "OMP_NUM_THREADS must be a whole number of at least 1" ;;
esac

# FLOW
# Pin access in global routing spends about 40% of its time in malloc and free. A larger
# per-thread cache of freed blocks took it from 115 to 85 CPU-s on this logic.
export GLIBC_TUNABLES=glibc.malloc.tcache_count=16000

# make runs in build/flow, so the files that the tools write to their working folder stay there too.
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"
log=$work/flow.log
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES="$threads" finish drc) > "$log" 2>&1; then
  tail -n 40 "$log" >&2
  fail "the flow stopped, see $log"
fi

# FIGURES
run=sky130hd/dll_ctrl/base
build/bin/flowreport "$work/logs/$run" "$work/reports/$run" "$work/results/$run" || fail "the flow's reports could not be read"
