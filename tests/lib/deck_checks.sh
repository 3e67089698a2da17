# Checks shared by the deck arithmetic tests. The caller sets label, work, checks and failures,
# and relative where a check also allows a share of the wanted value.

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
