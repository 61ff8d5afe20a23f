v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
bias_res.sch   guarded 5 V PMOS bias element
------------------------------------------------} -300 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=G}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=1.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=G}
T {channel at Vgs = 0 sets the element: 0.57 pS at fast_hot (L=1.5),
twice the node's junctions; 5 V junction on A leaks 20 times less than 1.8 V} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 140 0 0 {name=D1 model=model__parasitic__diode_ps2nw area=12 perim=14 spiceprefix=""}
C {lab_pin.sym} 0 110 0 1 {name=l5 lab=G}
C {lab_pin.sym} 0 170 0 1 {name=l6 lab=VSS}
T {well to substrate, 3 um x 4 um: the guard supplies it} 30 130 0 0 0.2 0.2 {}
