#!/bin/bash
# Stage run status against the pending list
# Usage: benches/stage_status.sh LOG EXIT_CODE
log=$1
code=$2
pending=signoff/pending

if [ ! -s "$log" ] || [ ! -f "$pending" ]; then
    echo "stage: no run log at $log, or no $pending" >&2
    exit 1
fi

# List the rows that missed or could not be judged
missed=$(grep -E '^row [A-Za-z0-9_]+, ' "$log" | grep -vE '^row [A-Za-z0-9_]+, (met|measured) ' | sed -E 's/^row ([A-Za-z0-9_]+),.*/\1/' | sort -u)
if [ "$code" != 0 ] && [ -z "$missed" ]; then
    echo "stage: signoff sim exited $code with no row missed, so the run itself failed" >&2
    exit 1
fi

# Print the open items
echo "== signoff/pending"
if [ -s "$pending" ]; then cat "$pending"; else echo "(empty)"; fi

# Fail on a row that missed and is not pending
status=0
for row in $missed; do
    if grep -qE "^fresma:spec:$row( |$)" "$pending"; then
        echo "stage: $row missed, and stands in signoff/pending"
    else
        echo "stage: $row missed, and is not in signoff/pending" >&2
        status=1
    fi
done
[ -z "$missed" ] && echo "stage: every row met at tt"
exit $status
