* mirror_p, written by hohgrid.build
.subckt mirror_p D O1 O2 VDD
XDUM0_f0_s0 DUM0_f0_s1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XDUM0_f0_s1 VDD VDD DUM0_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO21_f0_s0 O21_f0_s1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO21_f0_s1 O2 D O21_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XD2_f0_s0 D2_f0_s1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XD2_f0_s1 D D D2_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO13_f0_s0 O13_f0_s1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO13_f0_s1 O1 D O13_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO24_f0_s0 O24_f0_s1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO24_f0_s1 O2 D O24_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XDUM5_f0_s0 DUM5_f0_s1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XDUM5_f0_s1 VDD VDD DUM5_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
.ends mirror_p
