* mirror_p_short, written by hohgrid.build
.subckt mirror_p_short D O1 VDD
XDUM0_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XD1_f0_s0 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XO12_f0_s0 O1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XDUM3_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ends mirror_p_short
