#!/bin/sh
# usage: [sizes="4 6 8"] run.sh deck.sp corner vdd temp [name=value ...]
# the deck is copied into its own run folder with the corner, supply and temperature set
set -e
: "${PDK_ROOT:?PDK_ROOT is not set}"
here=$(cd "$(dirname "$0")" && pwd)
deck=$1 corner=$2 supply=$3 temp=$4
shift 4
tag=$(basename "$deck" .sp)_${corner}_${supply}_${temp}
for pair in "$@"; do tag=${tag}_$(echo "$pair" | tr '=' '-'); done
[ -n "$sizes" ] && tag=${tag}_sizes-$(echo "$sizes" | tr ' ' '-')
folder=$here/runs/$tag
mkdir -p "$folder"
sed -e "s|^\.lib PDK_ROOT/|.lib $PDK_ROOT/|" \
    -e "s/combined\/sky130.lib.spice tt/combined\/sky130.lib.spice $corner/" \
    -e "s/^\.temp .*/.temp $temp/" \
    -e "s/^\.param vdd=[0-9.]*/.param vdd=$supply/" \
    "$here/$deck" > "$folder/deck.sp"
for pair in "$@"; do
  name=${pair%%=*} value=${pair#*=}
  sed -i "s/^\(\.param .*\)\b$name=[^ ]*/\1$name=$value/" "$folder/deck.sp"
done
if [ -n "$sizes" ]; then
  sed -i "s/^foreach size .*/foreach size $sizes/" "$folder/deck.sp"
fi
cd "$folder"
ngspice -b deck.sp > log.txt 2>&1
sed -n '/Data Rows/,$p' log.txt | grep -v '^ilevel\|^$\|^Note'
