v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PCB dir=in}
T {PCB} -56 -6 0 0 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BL dir=inout}
T {BL} 56 -26 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=BLB dir=inout}
T {BLB} 56 14 0 1 0.15 0.15 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {VDD} -4 -46 0 0 0.15 0.15 {}
T {@symname} 0 -4 0 0 0.2 0.2 {hcenter=true}
T {@name} 62 -56 0 0 0.2 0.2 {}
T {bit-line precharge and equaliser} -60 48 0 0 0.12 0.12 {}
