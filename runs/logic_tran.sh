#!/usr/bin/env bash
# usage: runs/logic_tran.sh NAME DECK [PATCH ...]
# One deck of the logic's transistor test (tests/cases/DECK), run as the test runs it, on the
# last commit with the logic built here, and logged in build/runs/NAME.
set -euo pipefail
name=$1 deck=$2
shift 2
root=$(pwd)
dest=build/runs/$name
rm -rf "$dest"
mkdir -p "$dest/proj/build" "$dest/run"
git archive HEAD | tar -x -C "$dest/proj"
git rev-parse HEAD > "$dest/commit"
cp -r build/logic "$dest/proj/build/"
for p in "$@"; do
  patch -s -p1 -d "$dest/proj" < "$p"
done

# the test's own .spiceinit, without which ngspice spends minutes expanding the cells
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$dest/run/.spiceinit"
cd "$dest/run"
status=0
PDK_ROOT=${PDK_ROOT:-/opt/pdk} ngspice -b "$root/$dest/proj/tests/cases/$deck" > run.log 2>&1 || status=$?

# the test's verdict: exit 0, the deck's PASS and code 719
grep -E '^(FAIL|code =|smp_|clkc_(first|last)|pair_move_ns_|Total analysis time|Total elapsed time|Accepted timepoints|Rejected timepoints|sar_logic_tran:)' run.log || true
if [ "$status" -ne 0 ] || ! grep -q '^sar_logic_tran: PASS' run.log || ! grep -qx 'code = 719' run.log; then
  echo "$name: FAIL (ngspice exit $status)"
  exit 1
fi
echo "$name: PASS"
