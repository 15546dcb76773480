v {xschem version=3.4.7 file_version=1.2
* ============================================================================
*  cm10t_nodes.sym   cm10t with Q and QB as pins, generated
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
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BL dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=BLB dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=WWL dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=WCS dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {BL} -75 -64 0 0 0.2 0.2 {}
T {BLB} 75 -64 0 1 0.2 0.2 {}
T {WL} -75 -24 0 0 0.2 0.2 {}
T {WWL} -75 16 0 0 0.2 0.2 {}
T {WCS} -75 56 0 0 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -120 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 97.5 17.5 102.5 22.5 {name=Q dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=QB dir=inout}
T {Q} 75 16 0 1 0.2 0.2 {}
T {QB} 75 56 0 1 0.2 0.2 {}
