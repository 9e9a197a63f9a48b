* cascode_p, written by hohgrid.build
.subckt cascode_p D O1 O2 VDD
XDUM0_f0_s0 DUM0_f0_s1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XDUM0_f0_s1 VDD VDD DUM0_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO21_f0_s0 O21_f0_s1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO21_f0_s1 Y2 D O21_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XD2_f0_s0 D2_f0_s1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XD2_f0_s1 X D D2_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO13_f0_s0 O13_f0_s1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO13_f0_s1 Y1 D O13_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO24_f0_s0 O24_f0_s1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XO24_f0_s1 Y2 D O24_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XDUM5_f0_s0 DUM5_f0_s1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XDUM5_f0_s1 VDD VDD DUM5_f0_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10
XCDUM0_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCDUM0_f1_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCO21_f0_s0 O2 D Y2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCO21_f1_s0 O2 D Y2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCD2_f0_s0 D D X VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCD2_f1_s0 D D X VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCO13_f0_s0 O1 D Y1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCO13_f1_s0 O1 D Y1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCO24_f0_s0 O2 D Y2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCO24_f1_s0 O2 D Y2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCDUM5_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XCDUM5_f1_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
.ends cascode_p
