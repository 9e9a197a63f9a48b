* pair_n, written by hohgrid.build
.subckt pair_n DA DB GA GB S VSS
XDUM0_f0_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XA0_f0_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XA1_f0_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XB2_f0_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XB3_f0_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XB4_f0_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XB5_f0_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XA6_f0_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XA7_f0_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XDUM1_f0_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
.ends pair_n
