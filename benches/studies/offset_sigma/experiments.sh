#!/bin/bash
# Offset study runs at ff, seeds 1 to 40, three ngspice runs at a time
set -e
cd "$(dirname "$0")/../../.."
netlists=build/offset_sigma/netlists
python3 benches/studies/offset_sigma/netlists.py

for variant in "$@"; do
  python3 benches/studies/offset_sigma/run_offset.py $netlists/$variant.spice --samples 40 --first 1 --jobs 3
done
