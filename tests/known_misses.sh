#!/usr/bin/env bash
# Judges a test log that ends on "N passed, N failed": it passes when the summary line is there and
# every "FAIL: ..." line is a listed miss in tests/known_misses.txt (one line each, as printed).
# A listed miss is printed, not hidden; an unlisted failure or a missing summary fails.
set -u
log=$1
list=$(dirname "$0")/known_misses.txt
grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$log" || { echo "no summary line in $log"; exit 1; }
status=0
while IFS= read -r line; do
  if [ -f "$list" ] && grep -qxF -- "$line" "$list"; then
    echo "listed miss: $line"
  else
    echo "unlisted: $line"
    status=1
  fi
done < <(grep '^FAIL: ' "$log")
exit $status
