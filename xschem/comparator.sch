v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  threshold-mux hysteresis comparator} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=VTH_HI}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VTH_LO}
C {opin.sym} -400 -210 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 -165 0 0 {name=p8 lab=SETTLE}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
T {Bias} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {bias diode, 1 uA from IB} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
T {tail 1 uA} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M3 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=drive}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=VSS}
T {second stage load 1 uA} 60 490 0 0 0.2 0.2 {}
T {Input pair} 500 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M4 L=4 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l13 lab=diode}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=VSS}
T {Large pair (40 um2 each) as separate instances. With the loads the offset sigma is about 1.5 mV. Low Vt leaves the tail headroom at 0.7 V.} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M5 L=4 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l17 lab=amp}
C {lab_pin.sym} 480 300 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 520 330 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 520 300 0 1 {name=l20 lab=VSS}
T {Matched to M4. The threshold drives this side so that the mux step acts on amp directly.} 560 290 0 0 0.2 0.2 {}
T {Load and second stage} 1100 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=M6 L=4 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l22 lab=diode}
C {lab_pin.sym} 1120 130 0 1 {name=l23 lab=diode}
C {lab_pin.sym} 1120 100 0 1 {name=l24 lab=VDD}
T {load diode, wide for a low Vsg, so IN works to 1.35 V on 1.62 V} 1160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 0 {name=M7 L=4 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 300 0 0 {name=l26 lab=diode}
C {lab_pin.sym} 1120 330 0 1 {name=l27 lab=amp}
C {lab_pin.sym} 1120 300 0 1 {name=l28 lab=VDD}
T {load mirror, matched to M6} 1160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 500 0 0 {name=M8 L=4 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1080 500 0 0 {name=l30 lab=amp}
C {lab_pin.sym} 1120 530 0 1 {name=l31 lab=drive}
C {lab_pin.sym} 1120 500 0 1 {name=l32 lab=VDD}
T {common source, as M6, so amp trips near the diode voltage} 1160 490 0 0 0.2 0.2 {}
T {Schmitt input stage} 1700 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l33 lab=lower}
C {lab_pin.sym} 1680 100 0 0 {name=l34 lab=drive}
C {lab_pin.sym} 1720 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l36 lab=VSS}
T {long, limits crossover current} 1760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l37 lab=buffer}
C {lab_pin.sym} 1680 300 0 0 {name=l38 lab=drive}
C {lab_pin.sym} 1720 330 0 1 {name=l39 lab=lower}
C {lab_pin.sym} 1720 300 0 1 {name=l40 lab=VSS}
T {as M9} 1760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1680 500 0 0 {name=l42 lab=buffer}
C {lab_pin.sym} 1720 530 0 1 {name=l43 lab=lower}
C {lab_pin.sym} 1720 500 0 1 {name=l44 lab=VSS}
T {Feedback for hysteresis. For a few ns after an edge the pair answers the mux step with the wrong sign, and the hysteresis stops that from retriggering OUT.} 1760 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M12 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l46 lab=drive}
C {lab_pin.sym} 2020 130 0 1 {name=l47 lab=upper}
C {lab_pin.sym} 2020 100 0 1 {name=l48 lab=VDD}
T {long, limits crossover current} 2060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M13 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l49 lab=upper}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=drive}
C {lab_pin.sym} 2020 330 0 1 {name=l51 lab=buffer}
C {lab_pin.sym} 2020 300 0 1 {name=l52 lab=VDD}
T {as M12} 2060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=M14 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l53 lab=upper}
C {lab_pin.sym} 1980 500 0 0 {name=l54 lab=buffer}
C {lab_pin.sym} 2020 530 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 500 0 1 {name=l56 lab=VDD}
T {feedback for hysteresis} 2060 490 0 0 0.2 0.2 {}
T {Output drivers} 1700 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l57 lab=outb}
C {lab_pin.sym} 1680 800 0 0 {name=l58 lab=buffer}
C {lab_pin.sym} 1720 830 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1720 800 0 1 {name=l60 lab=VSS}
T {mux select, minimum size} 1760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1000 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1680 1000 0 0 {name=l62 lab=buffer}
C {lab_pin.sym} 1720 1030 0 1 {name=l63 lab=outb}
C {lab_pin.sym} 1720 1000 0 1 {name=l64 lab=VDD}
T {mux select, minimum size} 1760 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 1680 1200 0 0 {name=l66 lab=outb}
C {lab_pin.sym} 1720 1230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1720 1200 0 1 {name=l68 lab=VSS}
T {drives 50 fF and the mux} 1760 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1400 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1680 1400 0 0 {name=l70 lab=outb}
C {lab_pin.sym} 1720 1430 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 1720 1400 0 1 {name=l72 lab=VDD}
T {drives 50 fF and the mux} 1760 1390 0 0 0.2 0.2 {}
T {Threshold mux} 2300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l73 lab=tap}
C {lab_pin.sym} 2280 100 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 2320 130 0 1 {name=l75 lab=VTH_HI}
C {lab_pin.sym} 2320 100 0 1 {name=l76 lab=VSS}
T {VTH_HI while OUT is low, minimum size} 2360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 300 0 0 {name=M20 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l77 lab=VTH_HI}
C {lab_pin.sym} 2280 300 0 0 {name=l78 lab=OUT}
C {lab_pin.sym} 2320 330 0 1 {name=l79 lab=tap}
C {lab_pin.sym} 2320 300 0 1 {name=l80 lab=VDD}
T {low Vt, the n-side is weak at 1.1 V} 2360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l81 lab=tap}
C {lab_pin.sym} 2280 500 0 0 {name=l82 lab=OUT}
C {lab_pin.sym} 2320 530 0 1 {name=l83 lab=VTH_LO}
C {lab_pin.sym} 2320 500 0 1 {name=l84 lab=VSS}
T {VTH_LO while OUT is high, minimum size} 2360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 700 0 0 {name=M22 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l85 lab=VTH_LO}
C {lab_pin.sym} 2280 700 0 0 {name=l86 lab=outb}
C {lab_pin.sym} 2320 730 0 1 {name=l87 lab=tap}
C {lab_pin.sym} 2320 700 0 1 {name=l88 lab=VDD}
T {as M20} 2360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 100 0 0 {name=R1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 70 0 1 {name=l89 lab=tap}
C {lab_pin.sym} 2900 130 0 1 {name=l90 lab=ref}
C {lab_pin.sym} 2880 100 0 0 {name=l91 lab=VSS}
T {About 450 kOhm. With the gate of M5 it slows the threshold step to about 0.1 us, so the kick through M5 stays small.} 2940 90 0 0 0.2 0.2 {}
T {Settle hold} 500 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l92 lab=settle_n}
C {lab_pin.sym} 480 800 0 0 {name=l93 lab=SETTLE}
C {lab_pin.sym} 520 830 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l95 lab=VSS}
T {SETTLE inverter, L=0.5 for low leakage} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l97 lab=SETTLE}
C {lab_pin.sym} 520 1030 0 1 {name=l98 lab=settle_n}
C {lab_pin.sym} 520 1000 0 1 {name=l99 lab=VDD}
T {SETTLE inverter} 560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l101 lab=settle_n}
C {lab_pin.sym} 520 1230 0 1 {name=l102 lab=drive}
C {lab_pin.sym} 520 1200 0 1 {name=l103 lab=VDD}
T {Holds drive high, and so OUT low, while SETTLE is 1. It fights only M3's 1 uA, so vamp at either rail cannot move OUT. Long L keeps its leakage into drive far below M3's current.} 560 1190 0 0 0.2 0.2 {}
T {The taps see gates only. A nodeset for the OUT-low state sets amp = 0.4 V (near the tail, a value of 0 fails), drive = VDD, OUT = 0 and ref = tap = VTH_HI. For OUT high it sets amp = VDD, drive = 0, OUT = VDD and ref = tap = VTH_LO.} 0 1600 0 0 0.25 0.25 {}
