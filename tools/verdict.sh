#!/usr/bin/env bash
set -u

log=${1:-}
if [ -z "$log" ] || [ ! -f "$log" ] || [ ! -r "$log" ]; then
    echo "no check log ${log:-given}"
    exit 1
fi

# TEST COUNT
# A log without the count or the verdict means that make check stopped
# early, which fails the run.
status=0
counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log")
if [ -z "$counts" ]; then
    echo "no test count in $log"
    status=1
else
    echo "$counts"
    grep -qvE ' 0 failed$' <<<"$counts" && status=1
fi

# SIGNOFF VERDICT
# PARTIAL exits 0 but leaves checks out, so only PASS and OPEN pass here.
verdicts=$(grep -E '^SIGNOFF [A-Z]+([[:space:]:]|$)' "$log")
if [ -z "$verdicts" ]; then
    echo "no SIGNOFF verdict in $log"
    status=1
else
    echo "$verdicts"
    grep -qvE '^SIGNOFF (PASS|OPEN)([[:space:]:]|$)' <<<"$verdicts" && status=1
fi

exit "$status"
