#!/usr/bin/env bash
# Runs one build stage and prints its elapsed time, whatever its outcome.
name=$1
shift
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
awk -v name="$name" -v start="$start" -v end="$end" -v status="$status" \
    'BEGIN { printf "stage %-28s %7.1f s%s\n", name, end - start, (status ? "  (failed)" : "") }'
exit $status
