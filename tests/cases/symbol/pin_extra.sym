v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -45 -80 -45 {}
L 4 -100 -15 -80 -15 {}
L 4 -100 15 -80 15 {}
L 4 -100 45 -80 45 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -47.5 -97.5 -42.5 {name=INP dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=INN dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=IB dir=in}
B 5 -102.5 42.5 -97.5 47.5 {name=IX dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=IOUT dir=out}
T {@symname} -40 -35 0 0 0.3 0.3 {}
T {@name} 5 -120 0 0 0.2 0.2 {}
T {@schematic} -75 60 0 0 0.15 0.15 {}
T {VDD} 4 -76 0 0 0.2 0.2 {}
T {VSS} 4 56 0 0 0.2 0.2 {}
T {INP} -75 -55 0 0 0.2 0.2 {}
T {INN} -75 -25 0 0 0.2 0.2 {}
T {IB} -75 5 0 0 0.2 0.2 {}
T {IX} -75 35 0 0 0.2 0.2 {}
T {IOUT} 75 -10 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=NS dir=out}
