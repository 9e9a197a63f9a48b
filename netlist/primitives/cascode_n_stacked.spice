* cascode_n_stacked, written by hohgrid.build
.subckt cascode_n_stacked D X O1 O2 VSS
XDUM0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XD1_f0_s0 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XO22_f0_s0 Y2 X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.2 L=8
XO13_f0_s0 Y1 X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XO24_f0_s0 Y2 X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.2 L=8
XD5_f0_s0 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XDUM6_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XCDUM0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XCD1_f0_s0 D D X VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XCO22_f0_s0 O2 D Y2 VSS sky130_fd_pr__nfet_01v8_lvt W=2.2 L=8
XCO13_f0_s0 O1 D Y1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XCO24_f0_s0 O2 D Y2 VSS sky130_fd_pr__nfet_01v8_lvt W=2.2 L=8
XCD5_f0_s0 D D X VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XCDUM6_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
.ends cascode_n_stacked
