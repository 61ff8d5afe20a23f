v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
guard_buf.sch  unity buffer of the summing-node average
------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -160 -400 0 0 {name=p1 lab=INA}
C {ipin.sym} -160 -370 0 0 {name=p2 lab=INB}
C {opin.sym} -160 -340 0 0 {name=p3 lab=OUT}
C {ipin.sym} -160 -310 0 0 {name=p4 lab=IB}
C {iopin.sym} -160 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -160 -250 0 0 {name=p6 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M7 L=8 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=VSS}
T {sink 0.4 uA, four fingers} 110 480 0 0 0.2 0.2 {}
T {input pairs} 660 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M1A L=10 W=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l13 lab=first}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=INA}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=VSS}
T {140 um2, 0.28 mV sigma each} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M1B L=10 W=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l17 lab=first}
C {lab_pin.sym} 680 300 0 0 {name=l18 lab=INB}
C {lab_pin.sym} 720 330 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 720 300 0 1 {name=l20 lab=VSS}
T {matches M1A} 810 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M2A L=10 W=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 680 500 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 720 530 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 720 500 0 1 {name=l24 lab=VSS}
T {matches M1A} 810 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=M2B L=10 W=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 680 700 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 720 730 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 720 700 0 1 {name=l28 lab=VSS}
T {matches M1A} 810 680 0 0 0.2 0.2 {}
T {The gate area is set by the offset. Each input shows about 0.2 pF
to VSS and 0.16 pF to the other input, equal on INA and INB.} 660 820 0 0 0.2 0.2 {}
T {mirror} 1360 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=M3A L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 1420 130 0 1 {name=l31 lab=mirror_1}
C {lab_pin.sym} 1420 100 0 1 {name=l32 lab=VDD}
T {seven 2.1/20 in series: low gm, 294 um2} 1510 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=M3B L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l33 lab=mirror_1}
C {lab_pin.sym} 1380 300 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 1420 330 0 1 {name=l35 lab=mirror_2}
C {lab_pin.sym} 1420 300 0 1 {name=l36 lab=VDD}
T {as M3A} 1510 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=M3C L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l37 lab=mirror_2}
C {lab_pin.sym} 1380 500 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 1420 530 0 1 {name=l39 lab=mirror_3}
C {lab_pin.sym} 1420 500 0 1 {name=l40 lab=VDD}
T {as M3A} 1510 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=M3D L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l41 lab=mirror_3}
C {lab_pin.sym} 1380 700 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 1420 730 0 1 {name=l43 lab=mirror_4}
C {lab_pin.sym} 1420 700 0 1 {name=l44 lab=VDD}
T {as M3A} 1510 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=M3E L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l45 lab=mirror_4}
C {lab_pin.sym} 1380 900 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 1420 930 0 1 {name=l47 lab=mirror_5}
C {lab_pin.sym} 1420 900 0 1 {name=l48 lab=VDD}
T {as M3A} 1510 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1100 0 0 {name=M3F L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l49 lab=mirror_5}
C {lab_pin.sym} 1380 1100 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 1420 1130 0 1 {name=l51 lab=mirror_6}
C {lab_pin.sym} 1420 1100 0 1 {name=l52 lab=VDD}
T {as M3A} 1510 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1300 0 0 {name=M3G L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l53 lab=mirror_6}
C {lab_pin.sym} 1380 1300 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 1420 1330 0 1 {name=l55 lab=mirror}
C {lab_pin.sym} 1420 1300 0 1 {name=l56 lab=VDD}
T {as M3A} 1510 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=M4A L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 2120 130 0 1 {name=l59 lab=first_1}
C {lab_pin.sym} 2120 100 0 1 {name=l60 lab=VDD}
T {matches the M3 stack} 2210 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=M4B L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l61 lab=first_1}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 2120 330 0 1 {name=l63 lab=first_2}
C {lab_pin.sym} 2120 300 0 1 {name=l64 lab=VDD}
T {as M4A} 2210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=M4C L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l65 lab=first_2}
C {lab_pin.sym} 2080 500 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 2120 530 0 1 {name=l67 lab=first_3}
C {lab_pin.sym} 2120 500 0 1 {name=l68 lab=VDD}
T {as M4A} 2210 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 700 0 0 {name=M4D L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l69 lab=first_3}
C {lab_pin.sym} 2080 700 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 2120 730 0 1 {name=l71 lab=first_4}
C {lab_pin.sym} 2120 700 0 1 {name=l72 lab=VDD}
T {as M4A} 2210 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 900 0 0 {name=M4E L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l73 lab=first_4}
C {lab_pin.sym} 2080 900 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 2120 930 0 1 {name=l75 lab=first_5}
C {lab_pin.sym} 2120 900 0 1 {name=l76 lab=VDD}
T {as M4A} 2210 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1100 0 0 {name=M4F L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l77 lab=first_5}
C {lab_pin.sym} 2080 1100 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 2120 1130 0 1 {name=l79 lab=first_6}
C {lab_pin.sym} 2120 1100 0 1 {name=l80 lab=VDD}
T {as M4A} 2210 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1300 0 0 {name=M4G L=20 W=2.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l81 lab=first_6}
C {lab_pin.sym} 2080 1300 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 2120 1330 0 1 {name=l83 lab=first}
C {lab_pin.sym} 2120 1300 0 1 {name=l84 lab=VDD}
T {as M4A} 2210 1280 0 0 0.2 0.2 {}
T {second stage} 2760 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 100 0 0 {name=M6 L=8 W=0.9 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2780 100 0 0 {name=l86 lab=first}
C {lab_pin.sym} 2820 130 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 2820 100 0 1 {name=l88 lab=VDD}
T {0.4 uA at the mirror's current density} 2910 80 0 0 0.2 0.2 {}
T {M6 keeps first within 25 mV of mirror at every corner,
so both sides of the pair and of the mirror see the same
drain voltage. The pair alone has a gain of only about 240.} 2760 200 0 0 0.2 0.2 {}
T {compensation} 2760 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 500 0 0 {name=RZ1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 470 0 1 {name=l89 lab=first}
C {lab_pin.sym} 2800 530 0 1 {name=l90 lab=zero_1}
C {lab_pin.sym} 2780 500 0 0 {name=l91 lab=VSS}
T {1.2 MOhm in four strips, zero in the left half-plane} 2840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 700 0 0 {name=RZ2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 670 0 1 {name=l92 lab=zero_1}
C {lab_pin.sym} 2800 730 0 1 {name=l93 lab=zero_2}
C {lab_pin.sym} 2780 700 0 0 {name=l94 lab=VSS}
T {as RZ1} 2840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 900 0 0 {name=RZ3 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 870 0 1 {name=l95 lab=zero_2}
C {lab_pin.sym} 2800 930 0 1 {name=l96 lab=zero_3}
C {lab_pin.sym} 2780 900 0 0 {name=l97 lab=VSS}
T {as RZ1} 2840 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 1100 0 0 {name=RZ4 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1070 0 1 {name=l98 lab=zero_3}
C {lab_pin.sym} 2800 1130 0 1 {name=l99 lab=zero}
C {lab_pin.sym} 2780 1100 0 0 {name=l100 lab=VSS}
T {as RZ1} 2840 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1300 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1270 0 1 {name=l101 lab=zero}
C {lab_pin.sym} 2800 1330 0 1 {name=l102 lab=OUT}
T {Miller 1.8 pF, bottom plate on OUT} 2840 1290 0 0 0.2 0.2 {}
