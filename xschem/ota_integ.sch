v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
ota_integ.sch  current-mirror OTA for the servo integrator
------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -160 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -160 -370 0 0 {name=p2 lab=INN}
C {opin.sym} -160 -340 0 0 {name=p3 lab=OUT}
C {ipin.sym} -160 -310 0 0 {name=p4 lab=IB}
C {iopin.sym} -160 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -160 -250 0 0 {name=p6 lab=VSS}
T {PMOS mirrors} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -340 0 0 {name=M3 L=4 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -370 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 -340 0 0 {name=l2 lab=left}
C {lab_pin.sym} 260 -310 0 1 {name=l3 lab=left}
C {lab_pin.sym} 260 -340 0 1 {name=l4 lab=VDD}
T {64 um2 of standard Vt for matching,
W/L 4 for 0.1 V of saturation at OUT} 300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -340 0 0 {name=M5 L=4 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -370 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 540 -340 0 0 {name=l6 lab=left}
C {lab_pin.sym} 580 -310 0 1 {name=l7 lab=sink}
C {lab_pin.sym} 580 -340 0 1 {name=l8 lab=VDD}
T {matches M3} 620 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -340 0 0 {name=M4 L=4 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 860 -340 0 0 {name=l10 lab=right}
C {lab_pin.sym} 900 -310 0 1 {name=l11 lab=right}
C {lab_pin.sym} 900 -340 0 1 {name=l12 lab=VDD}
T {matches M3} 940 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -340 0 0 {name=M6 L=4 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 -340 0 0 {name=l14 lab=right}
C {lab_pin.sym} 1220 -310 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 1220 -340 0 1 {name=l16 lab=VDD}
T {matches M3, sources 1 uA into OUT} 1260 -400 0 0 0.2 0.2 {}
T {input pair} 200 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 0 {name=M1 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -50 0 1 {name=l17 lab=left}
C {lab_pin.sym} 220 -20 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 260 10 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 260 -20 0 1 {name=l20 lab=VSS}
T {1 uA in weak inversion, 40 um2} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -20 0 0 {name=M2 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -50 0 1 {name=l21 lab=right}
C {lab_pin.sym} 860 -20 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 900 10 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 900 -20 0 1 {name=l24 lab=VSS}
T {matches M1} 940 -60 0 0 0.2 0.2 {}
T {INN reaches the gate of M1 alone, so no
junction leaks into the floating sumi node.} -180 -60 0 0 0.2 0.2 {}
T {NMOS mirror} 200 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=M7 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l25 lab=sink}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=sink}
C {lab_pin.sym} 580 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 580 200 0 1 {name=l28 lab=VSS}
T {L=8 keeps it out of weak inversion, so its
mismatch reaches the input at 0.4 times} 620 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=sink}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
T {matches M7, sinks 1 uA from OUT} 1260 160 0 0 0.2 0.2 {}
T {bias} -40 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=IB}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {IB diode, 1 uA} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=8 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=VSS}
T {tail 2 uA, two copies of M9} 460 360 0 0 0.2 0.2 {}
T {compensation} 1500 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -40 0 0 {name=CL model=cap_mim_m3_1 W=22.6 L=22.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1540 -70 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 1540 -10 0 1 {name=l42 lab=VSS}
T {4.2 pF holds the loop on C_int
below the mirror poles} 1570 -50 0 0 0.2 0.2 {}
T {C_int needs its series res_high_po (spice/tooth_afe.spice),
which moves the gm/C_int zero into the left half-plane.} 1500 60 0 0 0.2 0.2 {}
