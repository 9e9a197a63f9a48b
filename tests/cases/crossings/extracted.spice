* similarity cut down to the input side, written in the form of an R and C extraction
* (renumbered devices, net pieces joined by wiring resistors) for tests/test_headroom.py
.subckt similarity VDD VSS INP INN IB IX IOUT
X0 VSS__label1xt3 VSS__label1xt1 VSS__label1xt2 VSS__label1xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.53 pd=4.53 as=0 ps=0 w=2 l=0.5
X1 da__a_555_822t2 INP__label6xt1 tail__a_217_6831t8 VSS__label1xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.53 pd=4.53 as=0.53 ps=4.53 w=2 l=4
X2 tail__a_217_6831t9 INP__label6xt2 da__a_555_822t3 VSS__label1xt2 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.53 pd=4.53 as=0.53 ps=4.53 w=2 l=4
X3 db INN tail__a_217_6831t8 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
X4 tail__a_217_6831t9 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8
X5 VDD__label0xt4 pref da__a_555_822t1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20
X6 pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20
X7 nl__a_532_3279t2 tail da__a_555_822t1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4
X8 nl__a_532_3279t1 nl__a_532_3279t2 VSS__label1xt0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
X9 ms3_1_f0_s1 nl__a_532_3279t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
X10 ns nl__a_532_3279t2 ms3_1_f0_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
X11 VDD ns VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10
Rw0 INP INP__label6xt1 140.2
Rw1 INP INP__label6xt2 138.9
Rw2 da__a_555_822t1 da__a_555_822t2 812.4
Rw3 da__a_555_822t3 da__a_555_822t2 95.1
Rw4 tail__a_217_6831t8 tail__a_217_6831t9 211.0
Rw5 tail tail__a_217_6831t9 35.7
Rw6 VDD VDD__label0xt4 12.3
Rw7 VSS VSS__label1xt0 10.1
Rw8 VSS__label1xt0 VSS__label1xt1 10.1
Rw9 VSS__label1xt1 VSS__label1xt2 10.1
Rw10 VSS__label1xt2 VSS__label1xt3 10.1
Rw11 nl__a_532_3279t1 nl__a_532_3279t2 402.0
Cw0 da__a_555_822t1 VSS 1.2e-15
Cw1 INP tail__a_217_6831t8 3.4e-16
.ends similarity
