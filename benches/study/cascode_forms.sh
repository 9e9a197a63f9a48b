#!/bin/bash
# Ratio error of the two self-biased cascode forms on bare devices, 1:1 at 20 nA,
# output at vdd/2, 1.08 V, every process at -40 C and 85 C. Decks go to build/study.
set -euo pipefail
out=build/study/cascode_forms
mkdir -p "$out"

run() {  # process temp vdd form cascode_w cascode_l
    local deck="$out/$1_$2_$4.sp" gate
    if [ "$4" = stack ]; then gate="Vg g1 x 0"; else gate="Vg g1 d 0"; fi
    cat > "$deck" <<DECK
* cascode form $4, $1 $2 C $3 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice $1
.temp $2
.option num_threads=1
Vdd vdd 0 $3
Iref vdd d 20n
Vo o 0 {$3/2}
X1 x g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=8
X2 y g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=8
X3 d d x 0 sky130_fd_pr__nfet_01v8_lvt W=$5 L=$6
X4 o d y 0 sky130_fd_pr__nfet_01v8_lvt W=$5 L=$6
$gate
.control
op
let err = (-i(vo) / 20n - 1) * 100
echo "RESULT error_pct=\$&err vd=\$&v(d) x=\$&v(x) y=\$&v(y)"
.endc
.end
DECK
    echo "$1 $2 C $4 $5/$6: $(ngspice -b "$deck" 2>&1 | grep RESULT | sed 's/RESULT //')"
}

# stack: the classic two-diode stack; self: every gate on D
for process in tt ss ff sf fs; do
    for temp in -40 85; do
        run $process $temp 1.08 stack 2 8
        run $process $temp 1.08 self 8 1
    done
done
