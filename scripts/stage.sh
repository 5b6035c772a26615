#!/usr/bin/env bash
name=$1
shift
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
awk -v name="$name" -v start="$start" -v end="$end" -v status="$status" \
    'BEGIN { printf "stage %-28s %7.1f s%s\n", name, end - start, (status ? "  (failed)" : "") }'
exit $status
