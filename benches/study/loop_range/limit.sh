#!/bin/bash
# Capacity of the loop limit (MLX and MLB under ML) at the 45 corner crossings. Without
# the sense copies nothing sinks NS, so ML turns fully on and carries what the limit allows.
set -euo pipefail
out=build/study/loop_limit
mkdir -p "$out"
grep -v -e '^XMS3_' -e '^XMS4_' netlist/similarity.spice > "$out/similarity.spice"
[ "$(grep -c -e '^XMS3_' -e '^XMS4_' netlist/similarity.spice)" -eq 4 ] \
  || { echo "limit.sh: expected four sense-copy segments in netlist/similarity.spice"; exit 1; }
signoff sim benches/study/loop_range/loop.toml loop --schematic -D netlist=$out/similarity.spice
