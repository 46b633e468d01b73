#!/bin/sh
# usage: run.sh deck corner vdd temp
set -e
: "${PDK_ROOT:?PDK_ROOT is not set}"
here=$(cd "$(dirname "$0")" && pwd)
deck=$1 corner=$2 supply=$3 temp=$4
tag=$(basename "$deck" .sp)_${corner}_${supply}_${temp}
mkdir -p "$here/runs/$tag"
sed -e "s|^\.lib PDK_ROOT/|.lib $PDK_ROOT/|" -e "s/CORNER/$corner/" -e "s/TEMP/$temp/" -e "s/VDD/$supply/" \
    "$here/$deck" > "$here/runs/$tag/deck.sp"
(cd "$here/runs/$tag" && ngspice -b deck.sp > log.txt 2>&1)
echo "== $tag"
grep -E '^(maprow|row8|row|sup|ronrow|chain)' "$here/runs/$tag/log.txt" || true
