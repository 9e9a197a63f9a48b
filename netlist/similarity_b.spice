* similarity_b, written by hohgrid.sizing.netlist from hohgrid/sizing/variant_b.toml
.subckt similarity_b VDD VSS INP INN IB IX IOUT
* MIR: replica leg on INN, a full copy of one input device
XMIR_1 PREF INN NBH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMIR_2 PREF INN NBH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMIR_3 PREF INN NBH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMIR_4 PREF INN NBH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
* MXD: IX diode, under its cascode diode
XMXD_1 NXD NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMXD_2 NXD NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MXC: IX cascode diode, stacked on MXD
XMXC_1 IX IX NXD VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMXC_2 IX IX NXD VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MPD: diode at PREF, (Ib + Ix)/2
XMPD_1 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
* MPA: top source, INP side
XMPA_1 DA PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
* MPB: top source, INN side
XMPB_1 DB PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
* MI1: input device, INP
XMI1_1 DA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI1_2 DA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI1_3 DA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI1_4 DA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
* MI2: input device, INN
XMI2_1 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI2_2 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI2_3 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
XMI2_4 DB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4
* MFA: common-gate folding device, INP side, IL
XMFA_1 NL TAIL DA VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=4
* MFB: common-gate folding device, INN side, IR
XMFB_1 NR TAIL DB VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=4
* M3: correlator diode, IL
XM3_1 NL NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
* M4: correlator diode, IR
XM4_1 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
* MC1: stack 1, top
XMC1_1 NO NL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC1_2 NO NL N1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
* MC2: stack 1, bottom
XMC2_1 N1 NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC2_2 N1 NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
* MC3: stack 2, top
XMC3_1 NO NR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC3_2 NO NR N2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
* MCO: output cascode, holds the stacks near the diode voltage
XMCO_1 IOUT IX NO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMCO_2 IOUT IX NO VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MC4: stack 2, bottom
XMC4_1 N2 NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMC4_2 N2 NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
* MBD: IB diode, lower device of the stack
XMBD_1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMBD_2 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MBC: IB diode, upper device of the stack, gate drive of MR
XMBC_1 IB IB NB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2
* MR: delay of the tail's gates, NB to MTG in triode
XMR_1 MTG IB NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
* MT: tail, Ib
XMT_1 TAIL MTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
XMT_2 TAIL MTG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MBH: Ib/2 replica
XMBH_1 NBH NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MXH: Ix/2 replica, feeds the PMOS diode at PX through its cascode
XMXH_1 NXH NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MXHC: cascode of the Ix/2 replica
XMXHC_1 PX IX NXH VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MPX: PMOS diode at PX, Ix/2
XMPX_1 PX PX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
* MPS: PMOS Ix/2 source into NS
XMPS_1 NS PX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=20
* MS3: sense copy of M3, half the current as two M3 units in series, IL/2
XMS3_1_s0 XMS3_1_n1 NL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMS3_1_s1 NS NL XMS3_1_n1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
* MS4: sense copy of M4, half the current as two M4 units in series, IR/2
XMS4_1_s0 XMS4_1_n1 NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XMS4_1_s1 NS NR XMS4_1_n1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8
* ML: loop device, the Ix/2 part of the PREF sink
XML_1 PREF NS NLL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8
* MLX: Ix part of the loop limit, 0.55 Ix
XMLX_1 NLL NXD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.2 L=8
* MLB: Ib part of the loop limit, Ib/8
XMLB_1 NLL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=8
* MRZ: zero of the loop, NC to VDD in triode
XMRZ_1 NC PX VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=9
* CC: compensation capacitor at NS, bottom plate on NC
XCC_1 NS NC sky130_fd_pr__cap_mim_m3_2 W=23 L=23
.ends similarity_b
