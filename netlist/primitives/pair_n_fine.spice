* pair_n_fine, written by hohgrid.build
.subckt pair_n_fine DA DB GA GB S VSS
XDUM0_f0_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XDUM0_f1_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XDUM1_f0_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XDUM1_f1_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XA0_f0_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XA0_f1_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XB1_f0_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XB1_f1_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XB2_f0_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XB2_f1_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XA3_f0_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XA3_f1_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XA4_f0_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XA4_f1_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XB5_f0_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XB5_f1_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XB6_f0_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XB6_f1_s0 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XA7_f0_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XA7_f1_s0 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XDUM2_f0_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XDUM2_f1_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XDUM3_f0_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
XDUM3_f1_s0 S S S VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5
.ends pair_n_fine
