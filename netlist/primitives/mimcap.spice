* mimcap, written by hohgrid.build
.subckt mimcap TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_2 W=20 L=20
.ends mimcap
