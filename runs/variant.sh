#!/usr/bin/env bash
# usage: runs/variant.sh NAME BENCH CORNER [PATCH ...]
# The run is made on the last commit, with the logic built here, and logged in build/runs/NAME.
# SIM_ARGS adds options to signoff sim, such as --samples for a mismatch draw.
# The run's wall time, in seconds, goes to build/runs/NAME/wall_s, whether it passes or fails.
set -euo pipefail
name=$1 bench=$2 corner=$3
shift 3
root=$(pwd)
dest=build/runs/$name
rm -rf "$dest"
mkdir -p "$dest/proj/build"
git archive HEAD | tar -x -C "$dest/proj"
git rev-parse HEAD > "$dest/commit"
start=$(date +%s)
trap 'echo $(( $(date +%s) - start )) > "$root/$dest/wall_s"' EXIT
cp -r build/logic "$dest/proj/build/"
cd "$dest/proj"
for p in "$@"; do
  patch -s -p1 < "$root/$p"
done
make -s schematics stress
signoff sim runs/recorded.toml "$bench" --corner "$corner" ${SIM_ARGS:-} --out "$root/$dest/out" 2>&1 | tee "$root/$dest/run.log"
