# Checks shared by the deck arithmetic tests. The caller sets label, work, checks and failures,
# and relative where a check also allows a share of the wanted value.

# section DECK HEADING KEY: the deck's lines from the comment "* HEADING" to .endc, which must
# print KEY, into $arithmetic; the test stops when they are not found
section() {
    arithmetic=$(awk -v heading="* $2" '$0 == heading {on=1} /^\.endc/ {on=0} on {print}' "$1")
    if [ -z "$arithmetic" ] || ! grep -q "$3" <<< "$arithmetic"; then
        echo "$label: the arithmetic section of $1 was not found" >&2
        exit 1
    fi
}

# run NAME VECTORS: the arithmetic after VECTORS, in ngspice, into $work/NAME.log
run() {
    cat > "$work/$1.sp" <<DECK
$label test $1
.control
$2
$arithmetic
.endc
.end
DECK
    (cd "$work" && ngspice -b "$1.sp" > "$1.log" 2>&1)
}

# value NAME KEY: the figure KEY that run NAME printed
value() {
    awk -v key="$2" '$1 == key && $2 == "=" && $3 != "" {print $3; found=1} END {if (!found) exit 1}' "$work/$1.log"
}

# expect NAME KEY WANTED [TOLERANCE]
expect() {
    local got
    checks=$((checks + 1))
    if ! got=$(value "$1" "$2"); then
        echo "$label: $1 prints no $2" >&2
        failures=$((failures + 1))
        return
    fi
    if ! awk -v got="$got" -v want="$3" -v tol="${4:-1e-6}" -v rel="${relative:-0}" 'BEGIN {
        d = got - want; if (d < 0) d = -d
        m = want < 0 ? -want : want
        exit !(d < tol + rel*m) }'; then
        echo "$label: $1 gives $2 = $got, expected $3" >&2
        failures=$((failures + 1))
    fi
}
