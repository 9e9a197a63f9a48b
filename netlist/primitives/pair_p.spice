* pair_p, written by hohgrid.build
.subckt pair_p DA DB GA GB S VDD
XDUM0_f0_s0 S S S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XA0_f0_s0 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XB1_f0_s0 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XB2_f0_s0 DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XA3_f0_s0 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XDUM1_f0_s0 S S S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1
.ends pair_p
