#!/usr/bin/env bash
# Cases for flow/route_violations.sh
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/flow
status=0

expect_count() {
    local want=$1 report=$2 log=$3 got
    if got=$(bash flow/route_violations.sh "$cases/$report" "$cases/$log" 2>/dev/null) && [[ $got == "$want" ]]; then
        echo "pass  $report $log gives $want"
    else
        echo "FAIL  $report $log gave '${got:-error}', expected $want"
        status=1
    fi
}

expect_error() {
    local report=$1 log=$2 got
    if got=$(bash flow/route_violations.sh "$cases/$report" "$cases/$log" 2>/dev/null); then
        echo "FAIL  $report $log gave $got, expected an error"
        status=1
    else
        echo "pass  $report $log is refused"
    fi
}

# Counts, with the last iteration taken from the log
expect_count 3 three_violations.rpt three_violations.log
expect_count 0 clean.rpt clean.log

# Report and log that disagree
expect_error three_violations.rpt clean.log
expect_error clean.rpt three_violations.log

# Damaged or missing input
expect_error box_missing.rpt two_violations.log
expect_error unknown_line.rpt two_violations.log
expect_error three_violations.rpt no_count.log
expect_error missing.rpt clean.log
expect_error clean.rpt missing.log

exit $status
