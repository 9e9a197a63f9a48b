* cascode_n, written by hohgrid.build
.subckt cascode_n D O1 O2 VSS
XDUM0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XO21_f0_s0 Y2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XD2_f0_s0 X D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XO13_f0_s0 Y1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XO24_f0_s0 Y2 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XDUM5_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XCDUM0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
XCO21_f0_s0 O2 D Y2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
XCD2_f0_s0 D D X VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
XCO13_f0_s0 O1 D Y1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
XCO24_f0_s0 O2 D Y2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
XCDUM5_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
.ends cascode_n
