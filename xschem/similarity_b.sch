v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -560 -1030 0 0 0.5 0.5 {}
T {similarity cell, variant B (held sum)} -560 -1150 0 0 0.8 0.8 {}
T {PMOS mirror} -60 -1030 0 0 0.5 0.5 {}
T {input pair} -60 -680 0 0 0.5 0.5 {}
T {folding devices, gates on the tail} 640 -680 0 0 0.5 0.5 {}
T {IB input and the tail} -60 -330 0 0 0.5 0.5 {}
T {IX input} 940 -330 0 0 0.5 0.5 {}
T {correlator} -60 20 0 0 0.5 0.5 {}
T {Ix/2 into NS} 740 -1030 0 0 0.5 0.5 {}
T {sense copies and the loop device} 1440 -680 0 0 0.5 0.5 {}
T {loop compensation, MIM capacitor at NS} 1440 -330 0 0 0.5 0.5 {}
N 20 -950 20 -930 {lab=VDD}
N 20 -870 20 -850 {lab=PREF}
N 20 -900 50 -900 {lab=VDD}
N -40 -900 -20 -900 {lab=PREF}
N -40 -900 -40 -850 {lab=PREF}
N -40 -850 20 -850 {lab=PREF}
N 240 -950 240 -930 {lab=VDD}
N 240 -870 240 -850 {lab=DA}
N 240 -900 270 -900 {lab=VDD}
N 180 -900 200 -900 {lab=PREF}
N 460 -950 460 -930 {lab=VDD}
N 460 -870 460 -850 {lab=DB}
N 460 -900 490 -900 {lab=VDD}
N 400 -900 420 -900 {lab=PREF}
N 20 -600 20 -580 {lab=DA}
N 20 -520 20 -500 {lab=TAIL}
N 20 -550 50 -550 {lab=VSS}
N -40 -550 -20 -550 {lab=INP}
N 240 -600 240 -580 {lab=DB}
N 240 -520 240 -500 {lab=TAIL}
N 240 -550 270 -550 {lab=VSS}
N 180 -550 200 -550 {lab=INN}
N 720 -600 720 -580 {lab=DA}
N 720 -520 720 -500 {lab=NL}
N 720 -550 750 -550 {lab=VDD}
N 660 -550 680 -550 {lab=TAIL}
N 940 -600 940 -580 {lab=DB}
N 940 -520 940 -500 {lab=NR}
N 940 -550 970 -550 {lab=VDD}
N 880 -550 900 -550 {lab=TAIL}
N 20 -250 20 -230 {lab=NB}
N 20 -170 20 -150 {lab=VSS}
N 20 -200 50 -200 {lab=VSS}
N -40 -200 -20 -200 {lab=NB}
N -40 -250 -40 -200 {lab=NB}
N -40 -250 20 -250 {lab=NB}
N 240 -250 240 -230 {lab=TAIL}
N 240 -170 240 -150 {lab=VSS}
N 240 -200 270 -200 {lab=VSS}
N 180 -200 200 -200 {lab=MTG}
N 460 -250 460 -230 {lab=NBH}
N 460 -170 460 -150 {lab=VSS}
N 460 -200 490 -200 {lab=VSS}
N 400 -200 420 -200 {lab=NB}
N 680 -250 680 -230 {lab=PREF}
N 680 -170 680 -150 {lab=NBH}
N 680 -200 710 -200 {lab=VSS}
N 620 -200 640 -200 {lab=INN}
N 1020 -250 1020 -230 {lab=IX}
N 1020 -170 1020 -130 {lab=NXD}
N 1020 -130 1020 -110 {lab=NXD}
N 1020 -110 1020 -90 {lab=NXD}
N 1020 -30 1020 -10 {lab=VSS}
N 1020 -200 1050 -200 {lab=VSS}
N 960 -200 980 -200 {lab=IX}
N 960 -250 960 -200 {lab=IX}
N 960 -250 1020 -250 {lab=IX}
N 1020 -60 1050 -60 {lab=VSS}
N 960 -60 980 -60 {lab=NXD}
N 960 -110 960 -60 {lab=NXD}
N 960 -110 1020 -110 {lab=NXD}
N 20 100 20 120 {lab=NL}
N 20 180 20 200 {lab=VSS}
N 20 150 50 150 {lab=VSS}
N -40 150 -20 150 {lab=NL}
N -40 100 -40 150 {lab=NL}
N -40 100 20 100 {lab=NL}
N 240 100 240 120 {lab=NR}
N 240 180 240 200 {lab=VSS}
N 240 150 270 150 {lab=VSS}
N 180 150 200 150 {lab=NR}
N 180 100 180 150 {lab=NR}
N 180 100 240 100 {lab=NR}
N 570 100 570 120 {lab=IOUT}
N 570 180 570 200 {lab=NO}
N 570 150 600 150 {lab=VSS}
N 510 150 530 150 {lab=IX}
N 570 200 570 220 {lab=NO}
N 460 220 570 220 {lab=NO}
N 570 220 680 220 {lab=NO}
N 460 220 460 260 {lab=NO}
N 680 220 680 260 {lab=NO}
N 460 320 460 360 {lab=N1}
N 460 360 460 400 {lab=N1}
N 460 460 460 480 {lab=VSS}
N 460 290 490 290 {lab=VSS}
N 400 290 420 290 {lab=NL}
N 460 430 490 430 {lab=VSS}
N 400 430 420 430 {lab=NR}
N 680 320 680 360 {lab=N2}
N 680 360 680 400 {lab=N2}
N 680 460 680 480 {lab=VSS}
N 680 290 710 290 {lab=VSS}
N 620 290 640 290 {lab=NR}
N 680 430 710 430 {lab=VSS}
N 620 430 640 430 {lab=NL}
N 820 -950 820 -930 {lab=PX}
N 820 -870 820 -830 {lab=NXH}
N 820 -830 820 -790 {lab=NXH}
N 820 -730 820 -710 {lab=VSS}
N 820 -900 850 -900 {lab=VSS}
N 760 -900 780 -900 {lab=IX}
N 820 -760 850 -760 {lab=VSS}
N 760 -760 780 -760 {lab=NXD}
N 1040 -950 1040 -930 {lab=VDD}
N 1040 -870 1040 -850 {lab=PX}
N 1040 -900 1070 -900 {lab=VDD}
N 980 -900 1000 -900 {lab=PX}
N 980 -900 980 -850 {lab=PX}
N 980 -850 1040 -850 {lab=PX}
N 1260 -950 1260 -930 {lab=VDD}
N 1260 -870 1260 -850 {lab=NS}
N 1260 -900 1290 -900 {lab=VDD}
N 1200 -900 1220 -900 {lab=PX}
N 1520 -600 1520 -580 {lab=NS}
N 1520 -520 1520 -480 {lab=XMS3_1_n1}
N 1520 -480 1520 -440 {lab=XMS3_1_n1}
N 1520 -380 1520 -360 {lab=VSS}
N 1520 -550 1550 -550 {lab=VSS}
N 1460 -550 1480 -550 {lab=NL}
N 1520 -410 1550 -410 {lab=VSS}
N 1460 -410 1480 -410 {lab=NL}
N 1740 -600 1740 -580 {lab=NS}
N 1740 -520 1740 -480 {lab=XMS4_1_n1}
N 1740 -480 1740 -440 {lab=XMS4_1_n1}
N 1740 -380 1740 -360 {lab=VSS}
N 1740 -550 1770 -550 {lab=VSS}
N 1680 -550 1700 -550 {lab=NR}
N 1740 -410 1770 -410 {lab=VSS}
N 1680 -410 1700 -410 {lab=NR}
N 1960 -600 1960 -580 {lab=PREF}
N 1960 -520 1960 -480 {lab=NLL}
N 1960 -480 1960 -440 {lab=NLL}
N 1960 -380 1960 -360 {lab=VSS}
N 1960 -550 1990 -550 {lab=VSS}
N 1900 -550 1920 -550 {lab=NS}
N 1960 -410 1990 -410 {lab=VSS}
N 1900 -410 1920 -410 {lab=NXD}
N 1960 -480 2180 -480 {lab=NLL}
N 2180 -480 2180 -440 {lab=NLL}
N 2180 -380 2180 -360 {lab=VSS}
N 2180 -410 2210 -410 {lab=VSS}
N 2120 -410 2140 -410 {lab=NB}
N 1760 -250 1760 -230 {lab=VDD}
N 1760 -170 1760 -150 {lab=NC}
N 1760 -200 1790 -200 {lab=VDD}
N 1700 -200 1720 -200 {lab=PX}
N 1500 -250 1500 -230 {lab=NS}
N 1500 -170 1500 -150 {lab=NC}
N 240 -110 240 -90 {lab=IB}
N 240 -30 240 -10 {lab=NB}
N 240 -60 270 -60 {lab=VSS}
N 180 -60 200 -60 {lab=IB}
N 460 -110 460 -90 {lab=MTG}
N 460 -30 460 -10 {lab=NB}
N 460 -60 490 -60 {lab=VSS}
N 400 -60 420 -60 {lab=IB}
C {devices/iopin.sym} -500 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -480 -820 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -480 -780 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -480 -740 0 0 {name=p5 lab=IB}
C {devices/ipin.sym} -480 -700 0 0 {name=p6 lab=IX}
C {devices/opin.sym} -500 -660 0 0 {name=p7 lab=IOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=MPD
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l2 lab=PREF}
C {devices/lab_pin.sym} 50 -900 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -900 0 0 {name=MPA
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -950 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 240 -850 0 1 {name=l5 lab=DA}
C {devices/lab_pin.sym} 270 -900 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l7 lab=PREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -900 0 0 {name=MPB
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -950 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 460 -850 0 1 {name=l9 lab=DB}
C {devices/lab_pin.sym} 490 -900 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 400 -900 0 0 {name=l11 lab=PREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -550 0 0 {name=MI1[4:1]
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l12 lab=DA}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 50 -550 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -40 -550 0 0 {name=l15 lab=INP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -550 0 0 {name=MI2[4:1]
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -600 0 1 {name=l16 lab=DB}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 270 -550 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l19 lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -550 0 0 {name=MFA
W=1.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l20 lab=DA}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l21 lab=NL}
C {devices/lab_pin.sym} 750 -550 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 660 -550 0 0 {name=l23 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -550 0 0 {name=MFB
W=1.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -600 0 1 {name=l24 lab=DB}
C {devices/lab_pin.sym} 940 -500 0 1 {name=l25 lab=NR}
C {devices/lab_pin.sym} 970 -550 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l27 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MBD[2:1]
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l28 lab=NB}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -200 0 0 {name=MT[2:1]
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l34 lab=MTG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -200 0 0 {name=MBH
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l35 lab=NBH}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 490 -200 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l38 lab=NB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -200 0 0 {name=MIR[4:1]
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l39 lab=PREF}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l40 lab=NBH}
C {devices/lab_pin.sym} 710 -200 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l42 lab=INN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MXC[2:1]
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -60 0 0 {name=MXD[2:1]
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l43 lab=IX}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l44 lab=NXD}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1050 -200 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1050 -60 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M3
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 100 0 1 {name=l48 lab=NL}
C {devices/lab_pin.sym} 20 200 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 50 150 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 150 0 0 {name=M4
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 100 0 1 {name=l51 lab=NR}
C {devices/lab_pin.sym} 240 200 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 270 150 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 150 0 0 {name=MCO[2:1]
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 570 100 0 1 {name=l54 lab=IOUT}
C {devices/lab_pin.sym} 570 200 0 1 {name=l55 lab=NO}
C {devices/lab_pin.sym} 600 150 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 510 150 0 0 {name=l57 lab=IX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 290 0 0 {name=MC1[2:1]
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 430 0 0 {name=MC2[2:1]
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 360 0 0 {name=l58 lab=N1}
C {devices/lab_pin.sym} 460 480 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 490 290 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 400 290 0 0 {name=l61 lab=NL}
C {devices/lab_pin.sym} 490 430 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 400 430 0 0 {name=l63 lab=NR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 290 0 0 {name=MC3[2:1]
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 430 0 0 {name=MC4[2:1]
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 360 0 0 {name=l64 lab=N2}
C {devices/lab_pin.sym} 680 480 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 710 290 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 620 290 0 0 {name=l67 lab=NR}
C {devices/lab_pin.sym} 710 430 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 620 430 0 0 {name=l69 lab=NL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -900 0 0 {name=MXHC
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -760 0 0 {name=MXH
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -950 0 1 {name=l70 lab=PX}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l71 lab=NXH}
C {devices/lab_pin.sym} 820 -710 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 850 -900 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 760 -900 0 0 {name=l74 lab=IX}
C {devices/lab_pin.sym} 850 -760 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 760 -760 0 0 {name=l76 lab=NXD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -900 0 0 {name=MPX
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -950 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1040 -850 0 1 {name=l78 lab=PX}
C {devices/lab_pin.sym} 1070 -900 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -900 0 0 {name=MPS
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -950 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1260 -850 0 1 {name=l81 lab=NS}
C {devices/lab_pin.sym} 1290 -900 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1200 -900 0 0 {name=l83 lab=PX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -550 0 0 {name=MS3_1_s1
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -410 0 0 {name=MS3_1_s0
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l84 lab=NS}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l85 lab=XMS3_1_n1}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1550 -550 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1460 -550 0 0 {name=l88 lab=NL}
C {devices/lab_pin.sym} 1550 -410 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1460 -410 0 0 {name=l90 lab=NL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -550 0 0 {name=MS4_1_s1
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -410 0 0 {name=MS4_1_s0
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -600 0 1 {name=l91 lab=NS}
C {devices/lab_pin.sym} 1740 -480 0 0 {name=l92 lab=XMS4_1_n1}
C {devices/lab_pin.sym} 1740 -360 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1770 -550 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1680 -550 0 0 {name=l95 lab=NR}
C {devices/lab_pin.sym} 1770 -410 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1680 -410 0 0 {name=l97 lab=NR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 -550 0 0 {name=ML
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 -410 0 0 {name=MLX
W=2.2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -600 0 1 {name=l98 lab=PREF}
C {devices/lab_pin.sym} 1960 -480 0 0 {name=l99 lab=NLL}
C {devices/lab_pin.sym} 1960 -360 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1990 -550 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1900 -550 0 0 {name=l102 lab=NS}
C {devices/lab_pin.sym} 1990 -410 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1900 -410 0 0 {name=l104 lab=NXD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -410 0 0 {name=MLB
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -360 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2210 -410 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 2120 -410 0 0 {name=l107 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -200 0 0 {name=MRZ
W=1
L=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -250 0 1 {name=l900 lab=VDD}
C {devices/lab_pin.sym} 1760 -150 0 1 {name=l901 lab=NC}
C {devices/lab_pin.sym} 1790 -200 0 1 {name=l902 lab=VDD}
C {devices/lab_pin.sym} 1700 -200 0 0 {name=l903 lab=PX}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 -200 0 0 {name=CC
W=23
L=23
MF=1
model=cap_mim_m3_2
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -250 0 1 {name=l108 lab=NS}
C {devices/lab_pin.sym} 1500 -150 0 1 {name=l109 lab=NC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -60 0 0 {name=MBC
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -110 0 1 {name=l9501 lab=IB}
C {devices/lab_pin.sym} 240 -10 0 1 {name=l9502 lab=NB}
C {devices/lab_pin.sym} 270 -60 0 1 {name=l9503 lab=VSS}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l9504 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -60 0 0 {name=MR
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -110 0 1 {name=l9601 lab=MTG}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l9602 lab=NB}
C {devices/lab_pin.sym} 490 -60 0 1 {name=l9603 lab=VSS}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l9604 lab=IB}
