#!/bin/bash
# The pair's and the latch's share with and without the held gates' coupling to ISO
set -e
cd "$(dirname "$0")/../../.."
for variant in iso_coupled.pair ground_gate_iso.pair ground_gate_iso.latch iso_coupled.iso; do
  python3 benches/studies/offset_sigma/run_offset.py build/offset_sigma/netlists/$variant.spice --samples 40 --first 1 --jobs 3
done
