#!/bin/bash
# The main comparisons again on seeds 41 to 80
set -e
cd "$(dirname "$0")/../../.."
for variant in devices_only extracted_ordered ground_gate_iso devices_only.pair_beta extracted_ordered.pair_beta; do
  python3 benches/studies/offset_sigma/run_offset.py build/offset_sigma/netlists/$variant.spice --samples 40 --first 41 --jobs 3
done
