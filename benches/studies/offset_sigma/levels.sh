#!/bin/bash
# The held level moved by the sampled common mode, with the schematic's and the extraction's wiring
set -e
cd "$(dirname "$0")/../../.."
netlists=build/offset_sigma/netlists
run() { python3 benches/studies/offset_sigma/run_offset.py $netlists/$1.spice --name $1.cm$2 --common $2 --samples 40 --first 1 --jobs 3; }

run devices_only.pair 0.02
run extracted_ordered.pair 0.38
run devices_only 0.02
run extracted_ordered 0.38
run iso_coupled 0.2
run lumped_four_iso 0.2
