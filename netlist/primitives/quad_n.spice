* quad_n, written by hohgrid.build
.subckt quad_n IL IR OUT VSS
XDUM0_0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC4_0_0_f0_s0 N2 IL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC2_0_1_f0_s0 N1 IR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XM4_0_2_f0_s0 IR IR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC3_0_3_f0_s0 OUT IR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC1_0_4_f0_s0 OUT IL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XDUM0_1_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XDUM1_0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC1_1_0_f0_s0 OUT IL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC3_1_1_f0_s0 OUT IR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XM3_1_2_f0_s0 IL IL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC2_1_3_f0_s0 N1 IR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC4_1_4_f0_s0 N2 IL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XDUM1_1_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
.ends quad_n
