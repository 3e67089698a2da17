#!/bin/bash
# Runs the arithmetic of benches/rx.sp, from "* TERMS AND RESIDUALS" to ".endc", on measured times
# with a known answer, and checks what it prints.
set -u
deck=${1:-benches/rx.sp}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
label="rx residuals"
source "$(dirname "$0")/../lib/deck_checks.sh"

section "$deck" "TERMS AND RESIDUALS" residual_shift_ps

failures=0
checks=0

# FAST CYCLE
# receiver 100 ps, buf 70, dlyref 40, turn-off 20, return 2, RXR 100, fb buf 80:
# early 122 - 100 = 22 ps, comp 110 - 80 = 30 ps, residual 8 ps
fast="let ttrip = 1e-9
let tdl = 6.3e-9
let tckin = 6.0e-9
let tckrx = 6.1e-9
let trefin = 6.17e-9
let tref = 6.21e-9
let toffx = 6.5e-9
let tfar = 6.52e-9
let tpin = 6.522e-9
let trxr = 6.622e-9
let tfb = 6.702e-9"

# SLOW CYCLE
# slow RXDELAY: the receiver takes RXDELAY ps and every later term keeps its fast-cycle value
slow() {
    local rx=$1
    awk -v rx="$rx" 'BEGIN {
        base = 11.0e-9; ck = base + rx * 1e-12
        printf "let tckin_s = %.6e\n", base
        printf "let tckrx_s = %.6e\n", ck
        printf "let trefin_s = %.6e\n", ck + 70e-12
        printf "let tref_s = %.6e\n", ck + 110e-12
        printf "let tdl_s = %.6e\n", ck + 200e-12
        printf "let toffx_s = %.6e\n", ck + 400e-12
        printf "let tfar_s = %.6e\n", ck + 420e-12
        printf "let tpin_s = %.6e\n", ck + 422e-12
        printf "let trxr_s = %.6e\n", ck + 522e-12
        printf "let tfb_s = %.6e\n", ck + 602e-12
    }'
}



# KNOWN ANSWERS
# A receiver 12 ps slower on the slow edge leaves 12 ps more of the early sum, so the slow
# residual is 8 + 12 = 20 ps
run slower "$fast
$(slow 112)"
expect slower residual_ps 8
expect slower residual_slow_ps 20
expect slower residual_shift_ps 12
expect slower rx_tpd_slow_ps 112
expect slower meas_ok 1

# A receiver 12 ps faster on the slow edge gives the opposite sign
run faster "$fast
$(slow 88)"
expect faster residual_slow_ps -4
expect faster residual_shift_ps -12
expect faster meas_ok 1

# MISSING AND GARBLED INPUTS
# A slow-cycle measure that never ran leaves its vector undefined
run missing "$fast
$(slow 112 | grep -v '^let tckrx_s ')"
expect missing meas_ok 0

# A slow cycle that starts before the fast one has ended
run overlap "$fast
$(slow 112 | sed 's/^let tckin_s = .*/let tckin_s = 6.6e-9/')"
expect overlap meas_ok 0

# A fast-cycle measure that never ran
run nofast "$(grep -v '^let tref ' <<< "$fast")
$(slow 112)"
expect nofast meas_ok 0

if [ "$failures" -gt 0 ]; then
    echo "rx residuals: $failures of $checks checks failed" >&2
    exit 1
fi
echo "rx residuals: $checks checks passed"
