# CI verdict line

## 1. Seen

A whole CI run in a clean clone printed `SIGNOFF OPEN` as signoff's last line, every failing item being on the pending list, and still exited with 1 after 5,990 s.

## 2. Cause

`.ci/run` compared the whole last line with the bare words `SIGNOFF OPEN`, but the line goes on with the configuration and the counts (`SIGNOFF OPEN ustix (not signed off): ...`), so no case matched and the script took the failing branch.

## 3. Fix

The script matches the verdict by its start (`SIGNOFF PASS*`, `SIGNOFF OPEN*`) and also requires signoff's own exit status 0, taken from the pipe before `tee`. `SIGNOFF PARTIAL`, `FAIL` and `ERROR` still fail.
