* mirror_n_stack, written by hohgrid.build
.subckt mirror_n_stack D O1 VSS
XDUM0_f0_s0 DUM0_f0_s1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM0_f0_s1 DUM0_f0_s2 VSS DUM0_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM0_f0_s2 VSS VSS DUM0_f0_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM0_f1_s0 DUM0_f1_s1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM0_f1_s1 DUM0_f1_s2 VSS DUM0_f1_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM0_f1_s2 VSS VSS DUM0_f1_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM0_f2_s0 DUM0_f2_s1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM0_f2_s1 DUM0_f2_s2 VSS DUM0_f2_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM0_f2_s2 VSS VSS DUM0_f2_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f0_s0 D1_f0_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f0_s1 D1_f0_s2 D D1_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f0_s2 D D D1_f0_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f1_s0 D1_f1_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f1_s1 D1_f1_s2 D D1_f1_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f1_s2 D D D1_f1_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f2_s0 D1_f2_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f2_s1 D1_f2_s2 D D1_f2_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD1_f2_s2 D D D1_f2_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f0_s0 O12_f0_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f0_s1 O12_f0_s2 D O12_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f0_s2 O1 D O12_f0_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f1_s0 O12_f1_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f1_s1 O12_f1_s2 D O12_f1_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f1_s2 O1 D O12_f1_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f2_s0 O12_f2_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f2_s1 O12_f2_s2 D O12_f2_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XO12_f2_s2 O1 D O12_f2_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f0_s0 D3_f0_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f0_s1 D3_f0_s2 D D3_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f0_s2 D D D3_f0_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f1_s0 D3_f1_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f1_s1 D3_f1_s2 D D3_f1_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f1_s2 D D D3_f1_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f2_s0 D3_f2_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f2_s1 D3_f2_s2 D D3_f2_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XD3_f2_s2 D D D3_f2_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f0_s0 DUM4_f0_s1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f0_s1 DUM4_f0_s2 VSS DUM4_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f0_s2 VSS VSS DUM4_f0_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f1_s0 DUM4_f1_s1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f1_s1 DUM4_f1_s2 VSS DUM4_f1_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f1_s2 VSS VSS DUM4_f1_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f2_s0 DUM4_f2_s1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f2_s1 DUM4_f2_s2 VSS DUM4_f2_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
XDUM4_f2_s2 VSS VSS DUM4_f2_s2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1
.ends mirror_n_stack
