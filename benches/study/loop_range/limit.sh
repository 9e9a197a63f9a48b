#!/bin/bash
# Capacity of the loop limit (MLX and MLB under ML) at the 45 corner crossings. Without
# the sense copies nothing sinks NS, so ML turns fully on and carries what the limit allows.
set -euo pipefail
# variant B under the cell's name, from make variants
source=build/variants/b/similarity.spice
out=build/study/loop_limit
[ -f "$source" ] || { echo "limit.sh: $source is missing, run make variants first"; exit 1; }
mkdir -p "$out"
grep -v -e '^XMS3_' -e '^XMS4_' "$source" > "$out/similarity.spice"
[ "$(grep -c -e '^XMS3_' -e '^XMS4_' "$source")" -eq 4 ] \
  || { echo "limit.sh: expected four sense-copy segments in $source"; exit 1; }
signoff sim benches/study/loop_range/loop.toml loop --schematic -D netlist=$out/similarity.spice
