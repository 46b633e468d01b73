#!/bin/sh
set -e
cd "$(dirname "$0")"
rm -rf runs

./run.sh units_probe.sp tt 1.1 27

for corner in "ss 1.1 -40" "tt 1.1 27" "tt 1.2 27" "ff 1.3 85" "ff 1.3 -40"; do
  ./run.sh case1_single_kick.sp $corner
done

# pull-down width against the 3 ns discharge
for width in 2 4 8 16 32; do
  ./run.sh case2_two_step.sp ss 1.1 -40 pulldown_width=$width
done
./run.sh case2_two_step.sp tt 1.2 27 pulldown_width=8

for corner in "ss 1.1 -40" "tt 1.2 27" "ff 1.3 85" "ff 1.3 -40"; do
  ./run.sh case2_two_step.sp $corner
  sizes="2.0 2.5 3.0 3.15 3.5 4.0" ./run.sh case2_two_step.sp $corner low=-0.4
  for level in -0.4 -0.8; do
    ./run.sh leak_probe.sp $corner level=$level
  done
done

for width in 1 4 16; do
  for fall in 0.2n 2n; do
    for corner in "ss 1.1 -40" "ff 1.3 85"; do
      ./run.sh case3_clamp.sp $corner clamp_width=$width fall=$fall
    done
  done
done
for corner in "tt 1.2 27" "ff 1.3 -40"; do
  sizes="11.03" ./run.sh case3_clamp.sp $corner clamp_width=1
done
