#!/bin/bash
# Runs build/bin/profile table on samples with a known answer, in both row orders, and on broken inputs.
set -u
cd "$(dirname "$0")/../.."
profile=build/bin/profile
cases=tests/cases
failures=0
checks=0

# Without the program every refusal below would pass
if [ ! -x "$profile" ]; then
    echo "profile: $profile is missing (make $profile)" >&2
    exit 1
fi

# expect CASE LINE: the table of CASE holds LINE exactly
expect() {
    checks=$((checks + 1))
    if ! "$profile" table "$cases/$1" | grep -xF -- "$2" >/dev/null; then
        echo "profile: $1 gives no line '$2'" >&2
        failures=$((failures + 1))
    fi
}

# refuse CASE: the table of CASE must fail
refuse() {
    checks=$((checks + 1))
    if "$profile" table "$cases/$1" >/dev/null 2>&1; then
        echo "profile: $1 was read, but it must fail" >&2
        failures=$((failures + 1))
    fi
}

for samples in profile_samples.csv profile_samples_reversed.csv; do
    expect "$samples" "| dll | loop | tt | 0.0 | 10.0 | 10.0 | 10.0 |"
    expect "$samples" "| dll | loop | ss | 1.0 | 21.0 | 20.0 | 20.0 |"
    expect "$samples" "| dll | pfd | ff | 20.0 | 21.5 | 1.5 | 1.5 |"
    expect "$samples" "| vcdl | drc | klayout | 21.7 | 22.2 | 0.5 | 0.5 |"
    expect "$samples" "| dll | loop | 30.0 |"
    expect "$samples" "| dll | faults | bias_copy_ratio | 22.3 | 23.0 | 0.7 | 1.0 |"
    expect "$samples" "sampled CPU in run folders: 33.0 min"
    expect "$samples" "longest run: dll loop ss, 20.0 min"
    expect "$samples" "last to end: dll faults bias_copy_ratio, at 23.0 min"
done

refuse profile_samples_garbled.csv
refuse profile_samples_backwards.csv
refuse profile_samples_header.csv
refuse profile_samples_missing.csv
refuse profile_samples_negative.csv
refuse profile_samples_nan.csv
refuse profile_samples_empty.csv
refuse profile_samples_no_rows.csv

# A samples file that does not exist must fail with a message that names it
checks=$((checks + 1))
absent=$cases/profile_samples_absent.csv
if [ -e "$absent" ]; then
    echo "profile: $absent exists, but it stands for a missing file" >&2
    failures=$((failures + 1))
elif message=$("$profile" table "$absent" 2>&1 >/dev/null); then
    echo "profile: $absent was read, but it does not exist" >&2
    failures=$((failures + 1))
elif ! grep -qF -- "$absent" <<<"$message"; then
    echo "profile: the message for $absent does not name it: $message" >&2
    failures=$((failures + 1))
fi

echo "profile: $((checks - failures)) passed, $failures failed"
[ "$failures" -eq 0 ]
