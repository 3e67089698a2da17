#!/bin/bash
# Runs the arithmetic of benches/drv.sp, from "* SWITCH CLOCK TIMING" to ".endc", on far-end
# crossing times with a known answer, and checks what it prints.
set -u
deck=${1:-benches/drv.sp}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
label="drv timing"
source "$(dirname "$0")/../lib/deck_checks.sh"

section "$deck" "SWITCH CLOCK TIMING" nonoverlap_ps

failures=0
checks=0

# PATH TERMS
# Measures of the fixed path and the power, which the measure check also reads
path="let tdl = 16.30e-9
let tlow = 16.61e-9
let tckin = 16.05e-9
let tline = 16.25e-9
let qgate = 8e-13
let idrv = -5e-4"

# FAR-END EDGES
# Period 5 ns. Data falls at 16.60 ns, ref rises at 17.00 and falls at 19.20 ns, data rises at
# 19.65 ns after rising at 14.60 ns a period before. Gaps 400 and 450 ps, highs 2200 and 2000 ps.
# Each edge has its own 10 to 90% time: ref 70 up and 80 down, data 60 up and 90 down.
edges="let tfall = 16.60e-9
let tdata90dn = 16.56e-9
let tdata10dn = 16.65e-9
let trefup = 17.00e-9
let tref10up = 16.97e-9
let tref90up = 17.04e-9
let trefdn = 19.20e-9
let tref90dn = 19.17e-9
let tref10dn = 19.25e-9
let tdataup = 19.65e-9
let tdata10up = 19.62e-9
let tdata90up = 19.68e-9
let tdataup3 = 14.60e-9"

# change VECTORS NAME VALUE: the vectors with NAME given another value
change() {
    sed "s/^let $2 = .*/let $2 = $3/" <<< "$1"
}

# KNOWN ANSWERS
# The ref gap is the smaller one
run reffirst "$path
$edges"
expect reffirst gap_ref_rise_ps 400
expect reffirst gap_data_rise_ps 450
expect reffirst nonoverlap_ps 400
expect reffirst ref_high_ps 2200
expect reffirst data_high_ps 2000
expect reffirst ref_rise_ps 70
expect reffirst ref_fall_ps 80
expect reffirst data_rise_ps 60
expect reffirst data_fall_ps 90
expect reffirst meas_ok 1

# Data rising 150 ps earlier makes its gap the smaller one, 300 ps
early=$(change "$edges" tdataup 19.50e-9)
early=$(change "$early" tdata10up 19.47e-9)
early=$(change "$early" tdata90up 19.53e-9)
run datafirst "$path
$early"
expect datafirst gap_ref_rise_ps 400
expect datafirst gap_data_rise_ps 300
expect datafirst nonoverlap_ps 300
expect datafirst ref_high_ps 2200
expect datafirst meas_ok 1

# MISSING AND GARBLED INPUTS
# A 90% crossing that never ran leaves its vector undefined
run missing "$path
$(grep -v '^let tref90up ' <<< "$edges")"
expect missing meas_ok 0

# The data pulse's opening edge never ran
run noopen "$path
$(grep -v '^let tdataup3 ' <<< "$edges")"
expect noopen meas_ok 0

# A path measure that never ran
run nopath "$(grep -v '^let tline ' <<< "$path")
$edges"
expect nopath meas_ok 0

# The 10 and 90% crossings of the ref rise swapped
swapped=$(change "$edges" tref10up 17.04e-9)
run swapped "$path
$(change "$swapped" tref90up 16.97e-9)"
expect swapped meas_ok 0

# The ref pulse and the data rise after it counted a period late
late=$(awk '/^let t(ref|data)(10|90)?(up|dn) / && !/tdata(10|90)?dn/ {$4 = sprintf("%.2fe-9", $4 * 1e9 + 5)} {print}' <<< "$edges")
run late "$path
$late"
expect late gap_data_rise_ps 450
expect late meas_ok 0

# The data rise counted a period late
late=$(change "$edges" tdataup 24.65e-9)
late=$(change "$late" tdata10up 24.62e-9)
late=$(change "$late" tdata90up 24.68e-9)
run datalate "$path
$late"
expect datalate meas_ok 0

# The data pulse opened a period early
run openearly "$path
$(change "$edges" tdataup3 9.60e-9)"
expect openearly meas_ok 0

# The data pulse opening after it closes
run reversed "$path
$(change "$edges" tdataup3 16.70e-9)"
expect reversed meas_ok 0

if [ "$failures" -gt 0 ]; then
    echo "drv timing: $failures of $checks checks failed" >&2
    exit 1
fi
echo "drv timing: $checks checks passed"
