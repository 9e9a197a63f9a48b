* mimcap_max, written by hohgrid.build
.subckt mimcap_max TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_2 W=30 L=30
.ends mimcap_max
