#!/usr/bin/env bash
#-----------------------------------------------------------------------------
# ci_tally.sh  CI's count of a make test log
#-----------------------------------------------------------------------------

set -u
log=$1; status=$2
[ -r "$log" ] || { echo "ci: no log $log"; echo "0 passed, 1 failed"; exit 1; }
passed=0; failed=0
# tcltest: the runner's totals.
line=$(grep -E '^tcltest: Total [0-9]+ Passed [0-9]+ Skipped [0-9]+ Failed [0-9]+' "$log" | tail -1)
if [ -n "$line" ]; then
  set -- $line
  passed=$((passed + $5)); failed=$((failed + $9))
else
  echo "ci: tcltest printed no totals"; failed=$((failed + 1))
fi
# check-layout: its closing line.
if grep -qE '^check-layout: PASS' "$log"; then passed=$((passed + 1)); else echo "ci: check-layout did not pass"; failed=$((failed + 1)); fi
# signoff: the verdict of each configuration (OPEN: every failure is on the pending list).
verdicts=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$log")
if [ -z "$verdicts" ]; then echo "ci: signoff printed no verdict"; failed=$((failed + 1)); fi
while IFS= read -r v; do
  [ -z "$v" ] && continue
  case "$v" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) echo "ci: $v"; failed=$((failed + 1)) ;;
  esac
done <<< "$verdicts"
if [ "$status" != 0 ] && [ "$failed" -eq 0 ]; then
  echo "ci: make test exited $status"; failed=1
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
