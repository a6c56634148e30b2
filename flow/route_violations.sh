#!/usr/bin/env bash
# Violations left by the detailed router: route_violations.sh DRC_REPORT ROUTE_LOG
set -euo pipefail

fail() {
    echo "route_violations: $*" >&2
    exit 1
}

[[ $# -eq 2 ]] || fail "usage: route_violations.sh DRC_REPORT ROUTE_LOG"
report=$1
log=$2
test -f "$report" || fail "no report $report"
test -f "$log" || fail "no log $log"

# Each violation is a type line, a sources line and a box line. Anything else
# means the format has changed, so we stop rather than guess.
read -r types boxes unknown < <(awk '
    /^violation type: / { types++; next }
    /^[ \t]+srcs: / { next }
    /^[ \t]+bbox = / { boxes++; next }
    /^[ \t]*$/ { next }
    { unknown++ }
    END { print types + 0, boxes + 0, unknown + 0 }' "$report")
[[ $unknown -eq 0 ]] || fail "$unknown unreadable lines in $report"
[[ $types -eq $boxes ]] || fail "$report has $types violations but $boxes boxes"

# The router logs the count after every iteration and the last one must match
logged=$(sed -nE 's/.*Number of violations = ([0-9]+)\.?[[:space:]]*$/\1/p' "$log" | tail -n 1)
[[ -n $logged ]] || fail "no violation count in $log"
[[ $logged -eq $types ]] || fail "$report lists $types violations, $log counts $logged"

echo "$types"
