* cascode_n_pin, written by hohgrid.build
.subckt cascode_n_pin D O1 VC VSS
XDUM0_f0_s0 DUM0_f0_s1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XDUM0_f0_s1 VSS VSS DUM0_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XD1_f0_s0 D1_f0_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XD1_f0_s1 X D D1_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XO12_f0_s0 O12_f0_s1 D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XO12_f0_s1 Y1 D O12_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XDUM3_f0_s0 DUM3_f0_s1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XDUM3_f0_s1 VSS VSS DUM3_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2
XCDUM0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XCD1_f0_s0 D VC X VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XCO12_f0_s0 O1 VC Y1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XCDUM3_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ends cascode_n_pin
