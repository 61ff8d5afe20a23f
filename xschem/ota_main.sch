v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
ota_main.sch  two-stage Miller OTA, NMOS input
------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -160 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -160 -370 0 0 {name=p2 lab=INN}
C {opin.sym} -160 -340 0 0 {name=p3 lab=OUT}
C {ipin.sym} -160 -310 0 0 {name=p4 lab=IB}
C {iopin.sym} -160 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -160 -250 0 0 {name=p6 lab=VSS}
T {first stage} 160 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M3 L=8 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l8 lab=mirror}
C {lab_pin.sym} 220 -270 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 220 -300 0 1 {name=l10 lab=VDD}
T {load diode, L=8 for
low noise and high ro} 170 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -300 0 0 {name=M4 L=8 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 540 -300 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 580 -270 0 1 {name=l13 lab=stage1}
C {lab_pin.sym} 580 -300 0 1 {name=l14 lab=VDD}
T {load, matches M3} 530 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M1 L=4 W=125 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 180 -100 0 0 {name=l16 lab=INN}
C {lab_pin.sym} 220 -70 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l18 lab=VSS}
T {input, 500 um2 for 1/f
noise, lvt for tail headroom} 170 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -100 0 0 {name=M2 L=4 W=125 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -130 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 540 -100 0 0 {name=l20 lab=INP}
C {lab_pin.sym} 580 -70 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 580 -100 0 1 {name=l22 lab=VSS}
T {input, matches M1} 530 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=M7 L=8 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 360 100 0 0 {name=l24 lab=IB}
C {lab_pin.sym} 400 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 400 100 0 1 {name=l26 lab=VSS}
T {tail 8 uA, 8 units} 350 0 0 0 0.2 0.2 {}
T {bias} -40 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M8 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l27 lab=IB}
C {lab_pin.sym} -20 100 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 20 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l30 lab=VSS}
T {IB diode, unit 8/8} -30 0 0 0 0.2 0.2 {}
T {second stage} 880 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -300 0 0 {name=M5 L=8 W=280 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 900 -300 0 0 {name=l32 lab=stage1}
C {lab_pin.sym} 940 -270 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 940 -300 0 1 {name=l34 lab=VDD}
T {driver 14 uA, same current density
and L as M3, so no systematic offset} 890 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 100 0 0 {name=M6 L=8 W=112 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 900 100 0 0 {name=l36 lab=IB}
C {lab_pin.sym} 940 130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 940 100 0 1 {name=l38 lab=VSS}
T {sink 14 uA, 14 units} 890 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -120 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -150 0 1 {name=l39 lab=stage1}
C {lab_pin.sym} 760 -90 0 1 {name=l40 lab=OUT}
T {Miller 1.6 pF, GBW 9 MHz} 880 -130 0 0 0.2 0.2 {}
T {C1 is sized for a feedback factor near 1/210,
so the OTA is not unity-gain stable.} 680 20 0 0 0.2 0.2 {}
