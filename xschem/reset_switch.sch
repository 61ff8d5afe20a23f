v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
reset_switch.sch   guarded 5 V PMOS reset to VCM
------------------------------------------------} -300 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=X}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=VCM}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=G}
C {iopin.sym} -300 20 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VCM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=G}
T {four 1 um fingers: 1.4 to 1.9 MOhm at slow_cold with 0.9 V of drive,
about 35 us on 21 pF; wider adds junction on X faster than it cuts the time} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 140 0 0 {name=D1 model=model__parasitic__diode_ps2nw area=24 perim=20 spiceprefix=""}
C {lab_pin.sym} 0 110 0 1 {name=l5 lab=G}
C {lab_pin.sym} 0 170 0 1 {name=l6 lab=VSS}
T {well to substrate, 6 um x 4 um: the guard supplies it} 30 130 0 0 0.2 0.2 {}
