* mirror_n, written by hohgrid.build
.subckt mirror_n D O1 O2 VSS
XDUM0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XO21_f0_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XD2_f0_s0 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XO13_f0_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XO24_f0_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XDUM5_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
.ends mirror_n
