#!/bin/sh
cd "$(dirname "$0")/../.." || exit 1

build=build/rtl/reset
if [ "$1" = "-o" ]; then
  build=$2
  shift 2
fi
if [ $# -eq 0 ]; then
  set -- rtl/*.sv
fi

for source in "$@"; do
  if [ ! -f "$source" ]; then
    echo "reset test: no such source $source" >&2
    exit 1
  fi
done

mkdir -p "$build" || exit 1
rm -f "$build/reset_tb.vvp" "$build/reset.log"

if ! iverilog -g2012 -o "$build/reset_tb.vvp" -s reset_tb tests/reset/reset_tb.sv "$@"; then
  echo "reset test: compile failed" >&2
  exit 1
fi
if ! vvp -n "$build/reset_tb.vvp" > "$build/reset.log" 2>&1; then
  cat "$build/reset.log" >&2
  echo "reset test: simulation failed" >&2
  exit 1
fi

# Exactly one result line goes to stdout, anything else to stderr
grep -v '^unknown_outputs = [0-9][0-9]*$' "$build/reset.log" >&2
count=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$build/reset.log")
if [ "$count" -ne 1 ]; then
  echo "reset test: expected one unknown_outputs line, found $count" >&2
  exit 1
fi
grep '^unknown_outputs = [0-9][0-9]*$' "$build/reset.log"
