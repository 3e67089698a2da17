#!/bin/bash
set -u
deck=${1:-benches/pfd.sp}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
label="pfd zero"
relative=1e-9
source "$(dirname "$0")/../lib/deck_checks.sh"

# The per-level arithmetic runs from its sign comment to the destroy that ends each level
arithmetic=$(awk '/^ *\* sign from 20 ps out and the zero/{on=1} on && /^ *destroy all/{exit} on{print}' "$deck")
if [ -z "$arithmetic" ] || ! grep -q "counted = length(q)" <<< "$arithmetic"; then
    echo "pfd zero: the per-level arithmetic of $deck was not found" >&2
    exit 1
fi

failures=0
checks=0
phases=(-300 -20 -10 -5 0 5 10 20 300)

# linear GAIN ZERO: charges of q = gain*(dt - zero) at the nine phase points
linear() {
    local dt
    for dt in "${phases[@]}"; do
        awk -v gain="$1" -v zero="$2" -v dt="$dt" 'BEGIN {printf "%.9g ", gain*(dt - zero)}'
    done
}

# change LIST INDEX VALUE
change() {
    local -a values=($1)
    values[$2]=$3
    echo "${values[*]}"
}

# run NAME COUNTED CHARGES [VECTOR LEFT OUT]
run() {
    local name=$1 k
    local -a charges=($3)
    {
        echo "pfd zero test $name"
        echo ".control"
        echo "set name = level"
        echo "let dt = vector(9)"
        echo "let q = vector(9)"
        echo "let counted = $2"
        for k in "${!phases[@]}"; do
            echo "let dt[$k] = ${phases[$k]}"
            echo "let q[$k] = ${charges[$k]}"
        done
    } | grep -v "^let ${4:-none}\b" > "$work/$name.sp"
    printf '%s\n.endc\n.end\n' "$arithmetic" >> "$work/$name.sp"
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}



# expect_failed NAME REASON
expect_failed() {
    local signs offset
    checks=$((checks + 1))
    signs=$(value "$1" sign_correct_level) || signs=none
    offset=$(value "$1" offset_level_ps) || offset=none
    if [ "$signs" != none ] && awk -v s="$signs" 'BEGIN {exit !(s != 0)}'; then
        echo "pfd zero: $1 gives sign_correct_level = $signs although $2" >&2
        failures=$((failures + 1))
    elif [ "$offset" != none ] && awk -v o="$offset" 'BEGIN {exit !(o < 1e98)}'; then
        echo "pfd zero: $1 gives offset_level_ps = $offset although $2" >&2
        failures=$((failures + 1))
    fi
}

# LINEAR TRANSFER
# q = 0.02*(dt + 7) is -0.06 fC at -10 ps and 0.04 fC at -5 ps, so the zero is
# -10 + 0.06*5/0.1 = -7 ps and the charge at zero phase is 0.02*7 = 0.14 fC
run early 9 "$(linear 0.02 -7)"
expect early sign_correct_level 1
expect early offset_level_ps -7 0.01
expect early q_zero_level_fc 0.14

# q = 0.02*(dt - 7) crosses between 5 and 10 ps at 7 ps with -0.14 fC at zero phase. Its charge
# at +5 ps has the wrong sign, which is inside 20 ps and must not clear the sign check.
run late 9 "$(linear 0.02 7)"
expect late sign_correct_level 1
expect late offset_level_ps 7 0.01
expect late q_zero_level_fc -0.14

# Twice the gain moves no zero and doubles the charge at zero phase
run steep 9 "$(linear 0.04 -7)"
expect steep sign_correct_level 1
expect steep offset_level_ps -7 0.01
expect steep q_zero_level_fc 0.28

# Bent transfer: only the two points around the zero count, so -0.1 fC at -5 ps and 0.3 fC at
# 0 ps put it at -5 + 0.1*5/0.4 = -3.75 ps
run bent 9 "-3 -1 -0.5 -0.1 0.3 0.6 0.8 1 4"
expect bent sign_correct_level 1
expect bent offset_level_ps -3.75 0.01
expect bent q_zero_level_fc 0.3

# Zero charge at zero phase is a zero at 0 ps
run exact 9 "-3 -1 -0.5 -0.1 0 0.1 0.5 1 3"
expect exact offset_level_ps 0 0.01
expect exact q_zero_level_fc 0

# WRONG SIGNS
# The early transfer with -0.1 fC at +20 ps also crosses down between 10 and 20 ps and up again
# at 20 + 0.1*280/6.24 = 24.487 ps, which is the crossing the code keeps
run wrong_p20 9 "$(change "$(linear 0.02 -7)" 7 -0.1)"
expect wrong_p20 sign_correct_level 0
expect wrong_p20 offset_level_ps 24.487 0.01

# 0.5 fC at -300 ps crosses down before the zero at -7 ps, and a falling crossing is not taken
run wrong_m300 9 "$(change "$(linear 0.02 -7)" 0 0.5)"
expect wrong_m300 sign_correct_level 0
expect wrong_m300 offset_level_ps -7 0.01

# No charge at +20 ps is not a right sign
run zero_p20 9 "$(change "$(linear 0.02 -7)" 7 0)"
expect zero_p20 sign_correct_level 0

# -0.1 fC at +5 ps is inside 20 ps, and the last rising crossing is 5 + 0.1*5/0.44 = 6.136 ps
run wrong_p5 9 "$(change "$(linear 0.02 -7)" 5 -0.1)"
expect wrong_p5 sign_correct_level 1
expect wrong_p5 offset_level_ps 6.136 0.01

# SEVERAL CROSSINGS
# The code keeps the last rising crossing in order of phase, whatever its size. Rising at -7 ps
# (-0.06 to 0.04 fC), falling, then rising at 0 + 0.04*5/0.1 = 2 ps gives 2 ps.
run large_first 9 "-5.86 -0.26 -0.06 0.04 -0.04 0.06 0.34 0.54 6.14"
expect large_first sign_correct_level 1
expect large_first offset_level_ps 2 0.01
expect large_first q_zero_level_fc -0.04

# Rising at -5 + 0.06*5/0.1 = -2 ps, falling, then rising at 5 + 0.04*5/0.1 = 7 ps gives 7 ps
run large_last 9 "-5.86 -0.26 -0.1 -0.06 0.04 -0.04 0.06 0.34 6.14"
expect large_last sign_correct_level 1
expect large_last offset_level_ps 7 0.01
expect large_last q_zero_level_fc 0.04

# MISSING AND GARBLED INPUTS
# A measure that did not run leaves -1e114 fC at +5 ps. Without the count the sign check would
# pass and the zero would come out at 10 ps.
run short 8 "$(change "$(linear 0.02 -7)" 5 -1e114)"
expect short sign_correct_level 0
expect short offset_level_ps 1e99

# A measure that left its vector undefined leaves the preset 0 fC at -5 ps, which without the
# count would pass the sign check and put the zero at -5 ps
run short_unset 8 "$(change "$(linear 0.02 -7)" 3 0)"
expect short_unset sign_correct_level 0
expect short_unset offset_level_ps 1e99

# A vector that was never made
run no_charge 9 "$(linear 0.02 -7)" q
expect_failed no_charge "the charges are missing"
run no_phase 9 "$(linear 0.02 -7)" dt
expect_failed no_phase "the phases are missing"
run no_count 9 "$(linear 0.02 -7)" counted
expect_failed no_count "the count is missing"

if [ "$failures" -ne 0 ]; then
    echo "pfd zero: $failures of $checks checks failed" >&2
    exit 1
fi
echo "pfd zero: $checks checks passed"
