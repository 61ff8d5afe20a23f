v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
aa_filter.sch  gm-C follower with settle bypass
------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -160 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -160 -370 0 0 {name=p2 lab=OUT}
C {ipin.sym} -160 -340 0 0 {name=p3 lab=SETTLE}
C {ipin.sym} -160 -310 0 0 {name=p4 lab=IB}
C {iopin.sym} -160 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -160 -250 0 0 {name=p6 lab=VSS}
T {bias} -40 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=1 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=sink_ib}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {IB diode, 1 uA} 170 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1 L=49 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l5 lab=sink_ib}
C {lab_pin.sym} 0 -70 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=VSS}
T {scaled from R2 and R3} 170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=20 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=gp}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=sink_ib}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=VSS}
T {replica current, 2 nA} 170 90 0 0 0.2 0.2 {}
T {input pair} 660 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M3 L=20 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l12 lab=src_in}
C {lab_pin.sym} 680 -300 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 720 -270 0 1 {name=l14 lab=sink_in}
C {lab_pin.sym} 720 -300 0 1 {name=l15 lab=VSS}
T {sink, 100 nA, 1200 um2} 870 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -100 0 0 {name=R2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -130 0 1 {name=l16 lab=sink_in}
C {lab_pin.sym} 700 -70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=VSS}
T {degeneration, 50 mV} 870 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M4 L=20 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l19 lab=src_out}
C {lab_pin.sym} 680 100 0 0 {name=l20 lab=IB}
C {lab_pin.sym} 720 130 0 1 {name=l21 lab=sink_out}
C {lab_pin.sym} 720 100 0 1 {name=l22 lab=VSS}
T {matches M3} 870 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 300 0 0 {name=R3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 1 {name=l23 lab=sink_out}
C {lab_pin.sym} 700 330 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l25 lab=VSS}
T {matches R2} 870 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 500 0 0 {name=M5 L=20 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l26 lab=drv}
C {lab_pin.sym} 680 500 0 0 {name=l27 lab=IN}
C {lab_pin.sym} 720 530 0 1 {name=l28 lab=src_in}
C {lab_pin.sym} 720 500 0 1 {name=l29 lab=VSS}
T {IN device, 200 um2} 870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 700 0 0 {name=M6 L=20 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l30 lab=fold}
C {lab_pin.sym} 680 700 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 720 730 0 1 {name=l32 lab=src_out}
C {lab_pin.sym} 720 700 0 1 {name=l33 lab=VSS}
T {matches M5} 870 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 900 0 0 {name=R4 L=3400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 870 0 1 {name=l34 lab=src_in}
C {lab_pin.sym} 700 930 0 1 {name=l35 lab=src_out}
C {lab_pin.sym} 680 900 0 0 {name=l36 lab=VSS}
T {3.4 MOhm sets gm and range} 870 890 0 0 0.2 0.2 {}
T {Separate sinks and one source resistor leave no standing drop.
The pair therefore still works with IN at 0.5 V on 1.62 V.} 660 1000 0 0 0.2 0.2 {}
T {mirror} 1460 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -300 0 0 {name=R5 L=1250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1500 -270 0 1 {name=l38 lab=deg_in}
C {lab_pin.sym} 1480 -300 0 0 {name=l39 lab=VSS}
T {degeneration, 0.11 V} 1670 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -100 0 0 {name=R6 L=1250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -130 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1500 -70 0 1 {name=l41 lab=deg_out}
C {lab_pin.sym} 1480 -100 0 0 {name=l42 lab=VSS}
T {matches R5} 1670 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=M7 L=8 W=200 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l43 lab=deg_in}
C {lab_pin.sym} 1480 100 0 0 {name=l44 lab=drv}
C {lab_pin.sym} 1520 130 0 1 {name=l45 lab=drv}
C {lab_pin.sym} 1520 100 0 1 {name=l46 lab=VDD}
T {mirror diode, 1600 um2} 1670 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M8 L=8 W=200 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l47 lab=deg_out}
C {lab_pin.sym} 1480 300 0 0 {name=l48 lab=drv}
C {lab_pin.sym} 1520 330 0 1 {name=l49 lab=fold}
C {lab_pin.sym} 1520 300 0 1 {name=l50 lab=VDD}
T {matches M7, into fold} 1670 290 0 0 0.2 0.2 {}
T {Low Vt keeps drv high enough at 1.62 V. R5 and R6
cut the poor Vt match of the low-Vt devices by about four.} 1460 400 0 0 0.2 0.2 {}
T {class-AB split} 2260 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -300 0 0 {name=M9 L=0.5 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2280 -300 0 0 {name=l52 lab=gn}
C {lab_pin.sym} 2320 -270 0 1 {name=l53 lab=gn}
C {lab_pin.sym} 2320 -300 0 1 {name=l54 lab=VDD}
T {sets the fold level} 2470 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M10 L=1 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l55 lab=gn}
C {lab_pin.sym} 2280 -100 0 0 {name=l56 lab=gn}
C {lab_pin.sym} 2320 -70 0 1 {name=l57 lab=zr}
C {lab_pin.sym} 2320 -100 0 1 {name=l58 lab=VSS}
T {replica of M12} 2470 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 100 0 0 {name=M11 L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l59 lab=zr}
C {lab_pin.sym} 2280 100 0 0 {name=l60 lab=gp}
C {lab_pin.sym} 2320 130 0 1 {name=l61 lab=gp}
C {lab_pin.sym} 2320 100 0 1 {name=l62 lab=zr}
T {replica of M13, own well} 2470 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=M12 L=1 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l63 lab=top}
C {lab_pin.sym} 2280 300 0 0 {name=l64 lab=gn}
C {lab_pin.sym} 2320 330 0 1 {name=l65 lab=fold}
C {lab_pin.sym} 2320 300 0 1 {name=l66 lab=VSS}
T {pull follower} 2470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 500 0 0 {name=M13 L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l67 lab=fold}
C {lab_pin.sym} 2280 500 0 0 {name=l68 lab=gp}
C {lab_pin.sym} 2320 530 0 1 {name=l69 lab=bottom}
C {lab_pin.sym} 2320 500 0 1 {name=l70 lab=fold}
T {push follower, own well} 2470 490 0 0 0.2 0.2 {}
T {M9 and M10 hold fold near drv at slow_cold and lower when
fast, where M8 needs room for the push swing.} 2260 600 0 0 0.2 0.2 {}
T {push path} 3060 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -300 0 0 {name=M14 L=2 W=90 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l71 lab=bottom}
C {lab_pin.sym} 3080 -300 0 0 {name=l72 lab=bottom}
C {lab_pin.sym} 3120 -270 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 3120 -300 0 1 {name=l74 lab=VSS}
T {divider diode} 3270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=M15 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 1 {name=l75 lab=push_c}
C {lab_pin.sym} 3080 -100 0 0 {name=l76 lab=bottom}
C {lab_pin.sym} 3120 -70 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 3120 -100 0 1 {name=l78 lab=VSS}
T {divider output, 450:1} 3270 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 100 0 0 {name=M16 L=2 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 70 0 1 {name=l79 lab=flip}
C {lab_pin.sym} 3080 100 0 0 {name=l80 lab=IB}
C {lab_pin.sym} 3120 130 0 1 {name=l81 lab=push_c}
C {lab_pin.sym} 3120 100 0 1 {name=l82 lab=VSS}
T {cascode, gate on IB} 3270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=M17 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3080 300 0 0 {name=l84 lab=flip}
C {lab_pin.sym} 3120 330 0 1 {name=l85 lab=flip}
C {lab_pin.sym} 3120 300 0 1 {name=l86 lab=VDD}
T {flip diode} 3270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 500 0 0 {name=M18 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 470 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 3080 500 0 0 {name=l88 lab=flip}
C {lab_pin.sym} 3120 530 0 1 {name=l89 lab=OUT}
C {lab_pin.sym} 3120 500 0 1 {name=l90 lab=VDD}
T {flip to OUT} 3270 490 0 0 0.2 0.2 {}
T {M16 and M23 hold both divider outputs at the same drain
voltage, which keeps the two dividers equal over corners.} 3060 600 0 0 0.2 0.2 {}
T {pull path} 3860 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -300 0 0 {name=M19 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -330 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 3880 -300 0 0 {name=l92 lab=top}
C {lab_pin.sym} 3920 -270 0 1 {name=l93 lab=top}
C {lab_pin.sym} 3920 -300 0 1 {name=l94 lab=VDD}
T {pull diode, low Vt} 4070 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -100 0 0 {name=M20 L=20 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -130 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 3880 -100 0 0 {name=l96 lab=top}
C {lab_pin.sym} 3920 -70 0 1 {name=l97 lab=pull}
C {lab_pin.sym} 3920 -100 0 1 {name=l98 lab=VDD}
T {copy, 1:1} 4070 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 100 0 0 {name=M21 L=2 W=90 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 70 0 1 {name=l99 lab=pull}
C {lab_pin.sym} 3880 100 0 0 {name=l100 lab=pull}
C {lab_pin.sym} 3920 130 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 3920 100 0 1 {name=l102 lab=VSS}
T {divider diode} 4070 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 300 0 0 {name=M22 L=20 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 270 0 1 {name=l103 lab=pull_c}
C {lab_pin.sym} 3880 300 0 0 {name=l104 lab=pull}
C {lab_pin.sym} 3920 330 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3920 300 0 1 {name=l106 lab=VSS}
T {divider output, 450:1} 4070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 500 0 0 {name=M23 L=2 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 470 0 1 {name=l107 lab=OUT}
C {lab_pin.sym} 3880 500 0 0 {name=l108 lab=IB}
C {lab_pin.sym} 3920 530 0 1 {name=l109 lab=pull_c}
C {lab_pin.sym} 3920 500 0 1 {name=l110 lab=VSS}
T {cascode, gate on IB} 4070 490 0 0 0.2 0.2 {}
T {settle bypass} 4660 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -300 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -330 0 1 {name=l111 lab=settle_n}
C {lab_pin.sym} 4680 -300 0 0 {name=l112 lab=SETTLE}
C {lab_pin.sym} 4720 -270 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 4720 -300 0 1 {name=l114 lab=VSS}
T {SETTLE inverter} 4870 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -100 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -130 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 4680 -100 0 0 {name=l116 lab=SETTLE}
C {lab_pin.sym} 4720 -70 0 1 {name=l117 lab=settle_n}
C {lab_pin.sym} 4720 -100 0 1 {name=l118 lab=VDD}
T {SETTLE inverter} 4870 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 100 0 0 {name=M26 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 70 0 1 {name=l119 lab=middle_n}
C {lab_pin.sym} 4680 100 0 0 {name=l120 lab=SETTLE}
C {lab_pin.sym} 4720 130 0 1 {name=l121 lab=IN}
C {lab_pin.sym} 4720 100 0 1 {name=l122 lab=VSS}
T {bypass, n side, IN half, twice W for two in series} 4870 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 300 0 0 {name=M28 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 270 0 1 {name=l131 lab=OUT}
C {lab_pin.sym} 4680 300 0 0 {name=l132 lab=SETTLE}
C {lab_pin.sym} 4720 330 0 1 {name=l133 lab=middle_n}
C {lab_pin.sym} 4720 300 0 1 {name=l134 lab=VSS}
T {bypass, n side, OUT half, gate 0.5 V or more below OUT when off} 4870 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 500 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 470 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 4680 500 0 0 {name=l136 lab=SETTLE}
C {lab_pin.sym} 4720 530 0 1 {name=l137 lab=middle_n}
C {lab_pin.sym} 4720 500 0 1 {name=l138 lab=VDD}
T {middle_n to VDD when off, minimum} 4870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 700 0 0 {name=M27 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4720 670 0 1 {name=l123 lab=IN}
C {lab_pin.sym} 4680 700 0 0 {name=l124 lab=settle_n}
C {lab_pin.sym} 4720 730 0 1 {name=l125 lab=middle_p}
C {lab_pin.sym} 4720 700 0 1 {name=l126 lab=VDD}
T {bypass, p side, IN half, low Vt for mid-range at slow_cold, W as M26} 4870 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 900 0 0 {name=M29 L=0.35 W=6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4720 870 0 1 {name=l139 lab=middle_p}
C {lab_pin.sym} 4680 900 0 0 {name=l140 lab=settle_n}
C {lab_pin.sym} 4720 930 0 1 {name=l141 lab=OUT}
C {lab_pin.sym} 4720 900 0 1 {name=l142 lab=VDD}
T {bypass, p side, OUT half, gate 0.3 V or more above OUT when off} 4870 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1100 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 1070 0 1 {name=l143 lab=middle_p}
C {lab_pin.sym} 4680 1100 0 0 {name=l144 lab=settle_n}
C {lab_pin.sym} 4720 1130 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 4720 1100 0 1 {name=l146 lab=VSS}
T {middle_p to VSS when off, minimum} 4870 1090 0 0 0.2 0.2 {}
T {With SETTLE low, M30 and M31 pull the middle nodes to the far rail, so the
OUT halves stay off with their gates beyond their sources even when IN clips
at a rail. A clipped IN then leaks into the clamps, up to 1.3 uA at fast_hot,
and not into C_f. M28 and M29 have two fingers with OUT on the shared drain,
which keeps the junction leakage on OUT below that of the single 3 um pair.} 4660 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2500 100 0 0 {name=D1 model=model__parasitic__diode_ps2nw area=120 perim=44 spiceprefix=""}
C {lab_pin.sym} 2500 70 0 1 {name=l127 lab=zr}
C {lab_pin.sym} 2500 130 0 1 {name=l128 lab=VSS}
T {M11 well to substrate, 12 um x 10 um} 2530 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2500 500 0 0 {name=D2 model=model__parasitic__diode_ps2nw area=120 perim=44 spiceprefix=""}
C {lab_pin.sym} 2500 470 0 1 {name=l129 lab=fold}
C {lab_pin.sym} 2500 530 0 1 {name=l130 lab=VSS}
T {M13 well to substrate, 12 um x 10 um} 2530 490 0 0 0.2 0.2 {}
