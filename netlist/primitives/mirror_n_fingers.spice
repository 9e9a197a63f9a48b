* mirror_n_fingers, written by hohgrid.build
.subckt mirror_n_fingers D O1 O2 O3 VSS
XDUM0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM0_f1_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM0_f2_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM0_f3_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO11_f0_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO11_f1_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO11_f2_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO11_f3_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO22_f0_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO22_f1_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO22_f2_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO22_f3_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XD3_f0_s0 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XD3_f1_s0 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XD3_f2_s0 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XD3_f3_s0 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO34_f0_s0 O3 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO34_f1_s0 O3 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO34_f2_s0 O3 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO34_f3_s0 O3 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO25_f0_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO25_f1_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO25_f2_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO25_f3_s0 O2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO16_f0_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO16_f1_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO16_f2_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XO16_f3_s0 O1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM7_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM7_f1_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM7_f2_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM7_f3_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ends mirror_n_fingers
