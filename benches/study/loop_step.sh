#!/bin/bash
# Step response of the held-sum loop of variant B: Ib steps from 12.5 nA to 40 nA
# at 2 ms and back at 6 ms, Vin = 0. Prints Io before, at the extremes after each
# step and at the end. Usage: loop_step.sh [netlist] [process] [temp]
set -euo pipefail
netlist=$(realpath "${1:-netlist/similarity_b.spice}")
process=${2:-tt}
temp=${3:-27}
out=build/study/loop_step/$(basename "$netlist" .spice)_${process}_${temp}
mkdir -p "$out"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$out/.spiceinit"
cat > "$out/step.sp" <<DECK
* variant B loop, Ib step, $process $temp C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.include $netlist
.temp $temp
.option num_threads=1
Vdd vdd 0 1.2
Iib vdd ib PWL(0 12.5n 2m 12.5n 2.001m 40n 6m 40n 6.001m 12.5n)
Iix vdd ix 10n
Vinn inn 0 0.65
Vin inp inn 0
Vout iout 0 0.6
Xdut vdd 0 inp inn ib ix iout similarity_b
.control
tran 5u 10m
let io = -i(vout) * 1e9
meas tran before find io at=1.99m
meas tran high_after_up max io from=2.5m to=6m
meas tran low_after_up min io from=2.5m to=6m
meas tran high_after_down max io from=6.5m to=10m
meas tran low_after_down min io from=6.5m to=10m
meas tran end find io at=9.99m
.endc
.end
DECK
cd "$out" && ngspice -b step.sp 2>&1 | grep -E "^(before|high_after_up|low_after_up|high_after_down|low_after_down|end) " | awk '{printf "%s = %.2f nA\n", $1, $3}'
