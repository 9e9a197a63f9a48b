* mirror_p_fingers, written by hohgrid.build
.subckt mirror_p_fingers D O1 O2 VDD
XDUM0_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM0_f1_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM0_f2_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM0_f3_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM0_f4_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM1_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM1_f1_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM1_f2_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM1_f3_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM1_f4_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XD2_f0_s0 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XD2_f1_s0 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XD2_f2_s0 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XD2_f3_s0 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XD2_f4_s0 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO13_f0_s0 O1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO13_f1_s0 O1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO13_f2_s0 O1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO13_f3_s0 O1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO13_f4_s0 O1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO24_f0_s0 O2 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO24_f1_s0 O2 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO24_f2_s0 O2 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO24_f3_s0 O2 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XO24_f4_s0 O2 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM5_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM5_f1_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM5_f2_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM5_f3_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM5_f4_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM6_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM6_f1_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM6_f2_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM6_f3_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XDUM6_f4_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
.ends mirror_p_fingers
