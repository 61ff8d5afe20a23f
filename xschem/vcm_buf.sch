v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
vcm_buf.sch  unity buffer of the ladder's VCM tap
------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -160 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -160 -370 0 0 {name=p2 lab=OUT}
C {ipin.sym} -160 -340 0 0 {name=p3 lab=IB}
C {iopin.sym} -160 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -160 -280 0 0 {name=p5 lab=VSS}
T {bias} -40 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB L=8 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {IB diode, ten 2/8 fingers set the ratios} 110 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
T {tail 0.1 uA, one finger} 110 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M7 L=8 W=40 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=VSS}
T {sink 2 uA, twenty fingers} 110 480 0 0 0.2 0.2 {}
T {input pair} 660 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M1 L=6 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l13 lab=first}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=VSS}
T {36 um2 for 0.6 mV sigma} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M2 L=6 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 680 300 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 720 330 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 720 300 0 1 {name=l20 lab=VSS}
T {matches M1} 810 280 0 0 0.2 0.2 {}
T {mirror} 1360 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=M3 L=15 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1420 130 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 1420 100 0 1 {name=l24 lab=VDD}
T {180 um2 keeps its offset share near 0.8 mV} 1510 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=M4 L=15 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 1420 330 0 1 {name=l27 lab=first}
C {lab_pin.sym} 1420 300 0 1 {name=l28 lab=VDD}
T {matches M3} 1510 280 0 0 0.2 0.2 {}
T {second stage} 2060 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=M6 L=2 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=l30 lab=first}
C {lab_pin.sym} 2120 130 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 2120 100 0 1 {name=l32 lab=VDD}
T {2 uA, first sits within 25 mV of mirror} 2210 80 0 0 0.2 0.2 {}
T {A reset dumps up to 38 pC onto OUT. Sinking is limited to
the 2 uA of M7, and OUT is back within 1 mV in under 60 us.} 2060 200 0 0 0.2 0.2 {}
T {compensation} 2060 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 500 0 0 {name=RZ L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 470 0 1 {name=l33 lab=first}
C {lab_pin.sym} 2100 530 0 1 {name=l34 lab=zero}
C {lab_pin.sym} 2080 500 0 0 {name=l35 lab=VSS}
T {220 kOhm, zero in the left half-plane} 2140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 700 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l36 lab=zero}
C {lab_pin.sym} 2100 730 0 1 {name=l37 lab=OUT}
T {Miller 5 pF, bottom plate on OUT} 2140 690 0 0 0.2 0.2 {}
