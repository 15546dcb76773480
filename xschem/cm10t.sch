v {xschem version=3.4.7 file_version=1.2
* ============================================================================
*  cm10t.sch   cm10t 10T bit cell, transistor level
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {W and L of every device evaluate the Tcl variables $cm10t(<device>.w) and $cm10t(<device>.l).
The netlist rule of the Makefile writes them from sizing/cm10t.toml into build/xschem/cm10t.sizes.tcl
and sources that file before netlisting. Source the same file in the editor to display the sizes.} -200 180 0 0 0.3 0.3 {}
N 0 -240 0 -160 {}
N 0 -160 0 140 {}
N 0 -160 120 -160 {}
N 120 -160 260 -160 {}
N 120 -160 120 -130 {}
N 260 -160 260 -130 {}
N 120 -70 120 -40 {}
N 120 -40 120 -10 {}
N 120 50 120 80 {}
N 120 80 260 80 {}
N 260 -40 260 80 {}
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
N 780 -40 780 80 {}
N 780 80 920 80 {}
N 920 50 920 80 {}
N 920 -70 920 -40 {}
N 920 -40 920 -10 {}
N 780 -160 780 -130 {}
N 920 -160 920 -130 {}
N 780 -160 920 -160 {}
N 920 -160 1040 -160 {}
N 1040 -240 1040 -160 {}
N 1040 -160 1040 140 {}
C {iopin.sym} -180 -240 0 0 {name=p1 lab=BL}
C {iopin.sym} -180 -210 0 0 {name=p2 lab=BLB}
C {ipin.sym} -160 -170 0 0 {name=p3 lab=WL}
C {ipin.sym} -160 -140 0 0 {name=p4 lab=WWL}
C {ipin.sym} -160 -110 0 0 {name=p5 lab=WCS}
C {iopin.sym} -180 -70 0 0 {name=p6 lab=VDD}
C {iopin.sym} -180 -40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=PL
W=tcleval($cm10t(PL.w))
L=tcleval($cm10t(PL.l))
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=NL
W=tcleval($cm10t(NL.w))
L=tcleval($cm10t(NL.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 1 {name=PR
W=tcleval($cm10t(PR.w))
L=tcleval($cm10t(PR.l))
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 20 0 1 {name=NR
W=tcleval($cm10t(NR.w))
L=tcleval($cm10t(NR.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=AL
W=tcleval($cm10t(AL.w))
L=tcleval($cm10t(AL.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 1 {name=AR
W=tcleval($cm10t(AR.w))
L=tcleval($cm10t(AR.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=WOL
W=tcleval($cm10t(WOL.w))
L=tcleval($cm10t(WOL.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=WIL
W=tcleval($cm10t(WIL.w))
L=tcleval($cm10t(WIL.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 -100 0 1 {name=WOR
W=tcleval($cm10t(WOR.w))
L=tcleval($cm10t(WOR.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 20 0 1 {name=WIR
W=tcleval($cm10t(WIR.w))
L=tcleval($cm10t(WIR.l))
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 0 -240 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1040 -240 0 1 {name=l2 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 80 -100 0 0 {name=l3 sig_type=std_logic lab=WCS}
C {lab_pin.sym} 80 20 0 0 {name=l4 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 220 -100 0 0 {name=l5 sig_type=std_logic lab=WL}
C {lab_pin.sym} 960 -100 0 1 {name=l6 sig_type=std_logic lab=WCS}
C {lab_pin.sym} 960 20 0 1 {name=l7 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 820 -100 0 1 {name=l8 sig_type=std_logic lab=WL}
C {lab_pin.sym} 120 -40 0 1 {name=l9 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 920 -40 0 0 {name=l10 sig_type=std_logic lab=SQB}
C {lab_pin.sym} 260 -40 0 1 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 460 -40 0 1 {name=l12 sig_type=std_logic lab=QB}
C {lab_pin.sym} 580 -40 0 0 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 -40 0 0 {name=l14 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 -180 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 20 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 20 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 20 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -100 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 20 0 0 {name=l26 sig_type=std_logic lab=VSS}
