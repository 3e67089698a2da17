#!/bin/bash
# Runs the arithmetic of benches/mismatch.sp, from the last "* DETECTOR AND PUMP" to "rusage time",
# on measured vectors with a known answer, and checks what it prints.
set -u
deck=${1:-benches/mismatch.sp}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
label="mismatch terms"
source "$(dirname "$0")/../lib/deck_checks.sh"

arithmetic=$(awk '/^\* DETECTOR AND PUMP/{on=1; text=""} /^rusage time/{on=0} on{text = text $0 "\n"} END{printf "%s", text}' "$deck")
if [ -z "$arithmetic" ] || ! grep -q "spe_ps" <<< "$arithmetic"; then
    echo "mismatch terms: the arithmetic section of $deck was not found" >&2
    exit 1
fi

failures=0
checks=0

# run NAME MEASURED DT0 DT1 Q0 Q1 OVERLAP0 OVERLAP1
run() {
    local name=$1
    cat > "$work/$name.sp" <<DECK
mismatch terms test $name
.control
let dt = vector(2)
let q = vector(2)
let overlap = vector(2)
let ref_side = vector(2)
let fb_side = vector(2)
let turnoff = vector(2)
let measured = $2
let dt[0] = $3
let dt[1] = $4
let q[0] = $5
let q[1] = $6
let overlap[0] = $7
let overlap[1] = $8
let ref_side[0] = 100
let ref_side[1] = 102
let fb_side[0] = 92
let fb_side[1] = 90
let turnoff[0] = 32
let turnoff[1] = 30
set imismatch = "0.02"
$arithmetic
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1);
}



expect_none() {
    checks=$((checks + 1))
    if value "$1" spe_ps > /dev/null; then
        echo "mismatch terms: $1 prints spe_ps although $2" >&2
        failures=$((failures + 1))
    fi
}

# KNOWN ANSWER
# Zero charge at -5 ps on the line through (-10 ps, -1 fC) and (20 ps, 5 fC), both-on time 205 ps
# there, pump share -0.02*205 = -4.1 ps, detector -0.9 ps, receivers 101 - 91 = 10 ps, driver -31 ps
run ordered 2 -10 20 -1 5 200 230
expect ordered gain_fc_per_ps 0.2
expect ordered overlap_ps 205
expect ordered pump_ps -4.1
expect ordered pfd_ps -0.9
expect ordered rx_ps 10
expect ordered drv_ps -31
expect ordered spe_ps -26

# Same pairs in the other order
run swapped 2 20 -10 5 -1 230 200
expect swapped overlap_ps 205
expect swapped pfd_ps -0.9
expect swapped spe_ps -26

# FAILED INPUTS
run one_pair 1 -10 20 -1 5 200 230
expect_none one_pair "one pair was measured"
run wrong_sign 2 -10 20 5 -1 200 230
expect_none wrong_sign "the charge falls with the phase"
run no_overlap 2 -10 20 -1 5 -200 -230
expect_none no_overlap "the both-on time is negative"

if [ "$failures" -ne 0 ]; then
    echo "mismatch terms: $failures checks failed" >&2
    exit 1
fi
echo "mismatch terms: $checks checks passed"
