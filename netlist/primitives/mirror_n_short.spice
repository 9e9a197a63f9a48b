* mirror_n_short, written by hohgrid.build
.subckt mirror_n_short D O1 VSS
XDUM0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XD1_f0_s0 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XO12_f0_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XDUM3_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends mirror_n_short
