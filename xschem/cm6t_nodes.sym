v {xschem version=3.4.7 file_version=1.2
* ============================================================================
*  cm6t_nodes.sym   cm6t with Q and QB as pins, generated
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BL dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=BLB dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=WL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -75 -24 0 0 0.2 0.2 {}
T {BLB} 75 -24 0 1 0.2 0.2 {}
T {WL} -75 16 0 0 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 97.5 17.5 102.5 22.5 {name=Q dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=QB dir=inout}
T {Q} 75 16 0 1 0.2 0.2 {}
T {QB} 75 36 0 1 0.2 0.2 {}
