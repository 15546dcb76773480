v {xschem version=3.4.7 file_version=1.2
* ============================================================================
*  cm6t.sch   cm6t 6T reference bit cell, transistor level
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {W and L of every device evaluate the Tcl variables $cm6t(<device>.w) and $cm6t(<device>.l).
The netlist rule of the Makefile writes them from sizing/cm6t.toml into build/xschem/cm6t.sizes.tcl
and sources that file before netlisting. Source the same file in the editor to display the sizes.} -200 180 0 0 0.3 0.3 {}
N 0 -240 0 -160 {}
N 0 -160 0 140 {}
N 0 -160 260 -160 {}
N 260 -160 260 -130 {}
N 260 -70 260 -40 {}
N 260 -40 380 -40 {}
N 380 -100 380 -40 {}
N 380 -40 380 20 {}
N 420 -70 420 -40 {}
N 420 -40 420 -10 {}
N 420 -40 460 -40 {}
N 420 -180 420 -130 {}
N 620 -180 620 -130 {}
N 420 -180 520 -180 {}
N 520 -180 620 -180 {}
N 420 50 420 100 {}
N 620 50 620 100 {}
N 420 100 520 100 {}
N 520 100 620 100 {}
N 620 -70 620 -40 {}
N 620 -40 620 -10 {}
N 580 -40 620 -40 {}
N 660 -100 660 -40 {}
N 660 -40 660 20 {}
N 660 -40 780 -40 {}
N 780 -70 780 -40 {}
N 780 -160 780 -130 {}
N 780 -160 1040 -160 {}
N 1040 -240 1040 -160 {}
N 1040 -160 1040 140 {}
C {iopin.sym} -180 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -180 -210 0 0 {name=p2 lab=BLB}
C {ipin.sym} -160 -170 0 0 {name=p3 lab=WL}
C {iopin.sym} -180 -130 0 0 {name=p4 lab=VDD}
C {iopin.sym} -180 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=PL
W=tcleval($cm6t(PL.w))
L=tcleval($cm6t(PL.l))
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=NL
W=tcleval($cm6t(NL.w))
L=tcleval($cm6t(NL.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 1 {name=PR
W=tcleval($cm6t(PR.w))
L=tcleval($cm6t(PR.l))
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 20 0 1 {name=NR
W=tcleval($cm6t(NR.w))
L=tcleval($cm6t(NR.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=AL
W=tcleval($cm6t(AL.w))
L=tcleval($cm6t(AL.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 1 {name=AR
W=tcleval($cm6t(AR.w))
L=tcleval($cm6t(AR.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 0 -240 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1040 -240 0 1 {name=l2 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 220 -100 0 0 {name=l3 sig_type=std_logic lab=WL}
C {lab_pin.sym} 820 -100 0 1 {name=l4 sig_type=std_logic lab=WL}
C {lab_pin.sym} 260 -40 0 1 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 460 -40 0 1 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 580 -40 0 0 {name=l7 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 -40 0 0 {name=l8 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 -180 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 20 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 20 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
