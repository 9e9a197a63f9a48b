* similarity, written by hohgrid.cells.similarity from hohgrid/sizing/variant_b.toml with the layout's dummies
.subckt similarity VDD VSS INP INN IB IX IOUT
XDUM1_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMPA_1_f0_s0 DA PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
XMPD_1_f0_s0 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
XMPB_1_f0_s0 DB PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
XDUM2_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XDUM3_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMPX_1_f0_s0 PX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
XMPS_1_f0_s0 NS PX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
XMFA_1_f0_s0 NL TAIL DA VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=4
XMFB_1_f0_s0 NR TAIL DB VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=4
XMRZ_1_f0_s0 NC PX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=9
XDUM4_f0_s0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XDUM5_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMS3_1_f0_s0 MS3_1_f0_s1 NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMS3_1_f0_s1 NS NL MS3_1_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC4_1_f0_s0 N2 NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC2_1_f0_s0 N1 NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XM4_1_f0_s0 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC3_1_f0_s0 NO NR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC1_1_f0_s0 NO NL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XDUM6_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XDUM7_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XMC1_2_f0_s0 NO NL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC3_2_f0_s0 NO NR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XM3_1_f0_s0 NL NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC2_2_f0_s0 N1 NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC4_2_f0_s0 N2 NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMS4_1_f0_s0 MS4_1_f0_s1 NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMS4_1_f0_s1 NS NR MS4_1_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XDUM8_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
XDUM9_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMXD_1_f0_s0 NXD NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMXH_1_f0_s0 NXH NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMLX_1_f0_s0 NLL NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.2 L=8
XMXD_2_f0_s0 NXD NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XDUM10_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XDUM11_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMCO_1_f0_s0 IOUT IX NO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMXC_1_f0_s0 IX IX NXD VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMXHC_1_f0_s0 PX IX NXH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XML_1_f0_s0 PREF NS NLL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMXC_2_f0_s0 IX IX NXD VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMCO_2_f0_s0 IOUT IX NO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMBC_1_f0_s0 IB IB NB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
XMR_1_f0_s0 MTG IB NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XDUM12_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XDUM13_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMBD_1_f0_s0 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMT_1_f0_s0 TAIL MTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMBH_1_f0_s0 NBH NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMT_2_f0_s0 TAIL MTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMBD_2_f0_s0 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMLB_1_f0_s0 NLL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=8
XDUM14_f0_s0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XDUM15_f0_s0 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMIR_1_f0_s0 PREF INN NBH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMIR_2_f0_s0 PREF INN NBH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI1_1_f0_s0 DA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI1_2_f0_s0 DA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI2_1_f0_s0 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI2_2_f0_s0 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI2_3_f0_s0 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI2_4_f0_s0 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI1_3_f0_s0 DA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI1_4_f0_s0 DA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMIR_3_f0_s0 PREF INN NBH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMIR_4_f0_s0 PREF INN NBH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XDUM16_f0_s0 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XCC_1 NS NC sky130_fd_pr__cap_mim_m3_2 W=23 L=23
.ends similarity
