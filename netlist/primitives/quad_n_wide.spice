* quad_n_wide, written by hohgrid.build
.subckt quad_n_wide IL IR OUT VSS
XDUM0_0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM0_1_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC4_0_0_f0_s0 N2 IL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC4_0_1_f0_s0 N2 IL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC2_0_2_f0_s0 N1 IR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC2_0_3_f0_s0 N1 IR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XM4_0_4_f0_s0 IR IR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC3_0_5_f0_s0 OUT IR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC3_0_6_f0_s0 OUT IR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC1_0_7_f0_s0 OUT IL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC1_0_8_f0_s0 OUT IL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM0_2_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM0_3_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM1_0_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM1_1_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC1_1_0_f0_s0 OUT IL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC1_1_1_f0_s0 OUT IL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC3_1_2_f0_s0 OUT IR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC3_1_3_f0_s0 OUT IR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XM3_1_4_f0_s0 IL IL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC2_1_5_f0_s0 N1 IR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC2_1_6_f0_s0 N1 IR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC4_1_7_f0_s0 N2 IL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMC4_1_8_f0_s0 N2 IL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM1_2_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XDUM1_3_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ends quad_n_wide
