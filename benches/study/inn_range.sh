#!/bin/bash
# The dc bench with other ends of the INN range, on the schematic of one variant and
# at one supply. Usage: inn_range.sh LOW HIGH [variant] [vdd]
# Needs `make variants`. Prints signoff's table, with the low and high groups at the
# given INN and the nominal group at 0.65 V.
set -euo pipefail
low=$1
high=$2
variant=${3:-b}
vdd=${4:-1.08}
tag=inn_${low}_${high}
out=build/study/$tag
mkdir -p "$out"

# the committed bench with its two INN ends replaced
sed -e "/set name = low/{n;s/vinn dc = [0-9.]*/vinn dc = $low/}" \
    -e "/set name = high/{n;s/vinn dc = [0-9.]*/vinn dc = $high/}" benches/dc.sp > "$out/dc.sp"
grep -q "alter vinn dc = $low\$" "$out/dc.sp" && grep -q "alter vinn dc = $high\$" "$out/dc.sp" \
  || { echo "inn_range.sh: could not set the INN ends in $out/dc.sp"; exit 1; }
sed -e "s#deck = \"benches/dc.sp\"#deck = \"$out/dc.sp\"#" \
    -e "s/^name = \"variants-\$variant\"/name = \"$tag-\$variant\"/" \
    benches/study/variants/variants.toml > "$out/inn.toml"
signoff sim "$out/inn.toml" dc --schematic --at vdd=$vdd -D variant=$variant
