* mimcap_min, written by hohgrid.build
.subckt mimcap_min TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_2 W=1.2 L=1.2
.ends mimcap_min
