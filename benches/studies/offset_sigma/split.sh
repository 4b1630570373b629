#!/bin/bash
# The pair's threshold and current-factor mismatch apart, schematic and extraction
set -e
cd "$(dirname "$0")/../../.."
python3 benches/studies/offset_sigma/split_models.py
for variant in devices_only.pair_vt devices_only.pair_beta extracted_ordered.pair_vt extracted_ordered.pair_beta; do
  python3 benches/studies/offset_sigma/run_offset.py build/offset_sigma/netlists/$variant.spice --samples 40 --first 1 --jobs 3
done
