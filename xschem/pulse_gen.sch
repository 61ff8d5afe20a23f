v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen.sch  servo pulse, switch phases and reset one-shot} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -700 0 0 {name=l1 lab=CLK}
C {ipin.sym} -400 -660 0 0 {name=l2 lab=SETTLE}
C {ipin.sym} -400 -620 0 0 {name=l3 lab=RANGE}
C {ipin.sym} -400 -580 0 0 {name=l4 lab=TRIM1}
C {ipin.sym} -400 -540 0 0 {name=l5 lab=TRIM0}
C {ipin.sym} -400 -500 0 0 {name=l6 lab=IB}
C {opin.sym} -400 -460 0 0 {name=l7 lab=ON}
C {opin.sym} -400 -420 0 0 {name=l8 lab=ONB}
C {opin.sym} -400 -380 0 0 {name=l9 lab=MID}
C {opin.sym} -400 -340 0 0 {name=l10 lab=MIDB}
C {opin.sym} -400 -300 0 0 {name=l11 lab=RST}
C {opin.sym} -400 -260 0 0 {name=l12 lab=RSTB}
C {iopin.sym} -400 -220 0 0 {name=l13 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=l14 lab=VSS}
T {IB termination} -60 -830 0 0 0.3 0.3 {}
L 4 -60 -798 500 -798 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l15 lab=IB}
C {lab_pin.sym} -20 -700 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 20 -670 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l18 lab=VSS}
T {IB diode, long L for matching} 120 -710 0 0 0.2 0.2 {}
T {Pulse timer} -60 -530 0 0 0.3 0.3 {}
L 4 -60 -498 500 -498 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} 20 -370 0 1 {name=l21 lab=ramp}
C {lab_pin.sym} 20 -400 0 1 {name=l22 lab=VDD}
T {precharge, L=2 keeps it weak} 120 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MT2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l23 lab=ramp}
C {lab_pin.sym} -20 -300 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} 20 -270 0 1 {name=l25 lab=ramp_source}
C {lab_pin.sym} 20 -300 0 1 {name=l26 lab=VSS}
T {ramp enable, minimum W} 120 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MT3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l27 lab=ramp_source}
C {lab_pin.sym} -20 -200 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 20 -170 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l30 lab=VSS}
T {ramp current, 1:1 copy of IB} 120 -210 0 0 0.2 0.2 {}
T {MT1 is weak on purpose. The ramp must stay low until CLK has fallen through the AOI threshold.} -60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -20 0 0 {name=CT1 model=cap_mim_m3_1 W=13.84 L=13.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 1 {name=l31 lab=ramp}
C {lab_pin.sym} 0 10 0 1 {name=l32 lab=VSS}
T {375 ns at code 00} 120 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=CT2 model=cap_mim_m3_1 W=7.45 L=7.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 1 {name=l33 lab=ramp}
C {lab_pin.sym} 0 150 0 1 {name=l34 lab=trim0_plate}
T {trim LSB, 125 ns} 120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MT4 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=ramp}
C {lab_pin.sym} -20 240 0 0 {name=l36 lab=TRIM0}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=trim0_plate}
C {lab_pin.sym} 20 240 0 1 {name=l38 lab=VDD}
T {shorts CT2 for TRIM0 low} 120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MT5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l39 lab=trim0_plate}
C {lab_pin.sym} -20 340 0 0 {name=l40 lab=TRIM0}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 340 0 1 {name=l42 lab=VSS}
T {grounds CT2 for TRIM0 high} 120 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CT3 model=cap_mim_m3_1 W=7.45 L=7.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l43 lab=ramp}
C {lab_pin.sym} 0 510 0 1 {name=l44 lab=trim1_plate}
T {trim MSB, half of 250 ns} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CT4 model=cap_mim_m3_1 W=7.45 L=7.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l45 lab=ramp}
C {lab_pin.sym} 0 630 0 1 {name=l46 lab=trim1_plate}
T {trim MSB, half of 250 ns} 120 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MT6 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l47 lab=ramp}
C {lab_pin.sym} -20 720 0 0 {name=l48 lab=TRIM1}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=trim1_plate}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=VDD}
T {shorts CT3, CT4 for TRIM1 low} 120 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MT7 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l51 lab=trim1_plate}
C {lab_pin.sym} -20 820 0 0 {name=l52 lab=TRIM1}
C {lab_pin.sym} 20 850 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=l54 lab=VSS}
T {grounds CT3, CT4 for TRIM1 high} 120 810 0 0 0.2 0.2 {}
T {An unused trim capacitor is shorted rather than left floating. Its bottom plate then follows the ramp} -60 920 0 0 0.2 0.2 {}
T {and never goes below VSS.} -60 945 0 0 0.2 0.2 {}
T {Pulse request} 940 -830 0 0 0.3 0.3 {}
L 4 940 -798 1500 -798 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MP1 L=0.5 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 980 -700 0 0 {name=l56 lab=CLK}
C {lab_pin.sym} 1020 -670 0 1 {name=l57 lab=aoi1_pull_up}
C {lab_pin.sym} 1020 -700 0 1 {name=l58 lab=VDD}
T {pull-up} 1120 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -700 0 0 {name=MP2 L=0.5 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -730 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1540 -700 0 0 {name=l60 lab=ramp}
C {lab_pin.sym} 1580 -670 0 1 {name=l61 lab=aoi1_pull_up}
C {lab_pin.sym} 1580 -700 0 1 {name=l62 lab=VDD}
T {pull-up, sets ramp trip} 1680 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MP3 L=0.5 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l63 lab=aoi1_pull_up}
C {lab_pin.sym} 980 -600 0 0 {name=l64 lab=SETTLE}
C {lab_pin.sym} 1020 -570 0 1 {name=l65 lab=closed_b}
C {lab_pin.sym} 1020 -600 0 1 {name=l66 lab=VDD}
T {SETTLE series} 1120 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -440 0 0 {name=MN1 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l67 lab=closed_b}
C {lab_pin.sym} 980 -440 0 0 {name=l68 lab=CLK}
C {lab_pin.sym} 1020 -410 0 1 {name=l69 lab=aoi2_stack}
C {lab_pin.sym} 1020 -440 0 1 {name=l70 lab=VSS}
T {CLK and ramp} 1120 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=MN2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l71 lab=aoi2_stack}
C {lab_pin.sym} 980 -340 0 0 {name=l72 lab=ramp}
C {lab_pin.sym} 1020 -310 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1020 -340 0 1 {name=l74 lab=VSS}
T {sets ramp trip} 1120 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -440 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -470 0 1 {name=l75 lab=closed_b}
C {lab_pin.sym} 1540 -440 0 0 {name=l76 lab=SETTLE}
C {lab_pin.sym} 1580 -410 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1580 -440 0 1 {name=l78 lab=VSS}
T {SETTLE} 1680 -450 0 0 0.2 0.2 {}
T {Logic uses L=0.5 to cut leakage. A minimum-length PMOS leaks about 4 nA at fast_hot.} 940 -230 0 0 0.2 0.2 {}
T {The pulse ends on the ramp, not on CLK. CLK must stay high for longer than the pulse.} 940 -200 0 0 0.2 0.2 {}
T {Break-before-make} 940 -130 0 0 0.3 0.3 {}
L 4 940 -98 1500 -98 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RG1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l79 lab=closed_b}
C {lab_pin.sym} 1000 30 0 1 {name=l80 lab=closed_late}
C {lab_pin.sym} 980 0 0 0 {name=l81 lab=VSS}
T {gap delay, 70 ns RC} 1120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CG1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l82 lab=closed_late}
C {lab_pin.sym} 1560 30 0 1 {name=l83 lab=VSS}
T {gap delay} 1680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 180 0 0 {name=MP4 L=0.5 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 980 180 0 0 {name=l85 lab=closed_b}
C {lab_pin.sym} 1020 210 0 1 {name=l86 lab=nor1_stack}
C {lab_pin.sym} 1020 180 0 1 {name=l87 lab=VDD}
T {series pair, 20 fF load} 1120 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 280 0 0 {name=MP5 L=0.5 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 1 {name=l88 lab=nor1_stack}
C {lab_pin.sym} 980 280 0 0 {name=l89 lab=closed_late}
C {lab_pin.sym} 1020 310 0 1 {name=l90 lab=ON}
C {lab_pin.sym} 1020 280 0 1 {name=l91 lab=VDD}
T {series pair, 20 fF load} 1120 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l92 lab=ON}
C {lab_pin.sym} 980 440 0 0 {name=l93 lab=closed_b}
C {lab_pin.sym} 1020 470 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1020 440 0 1 {name=l95 lab=VSS}
T {ON waits for late copy} 1120 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l96 lab=ON}
C {lab_pin.sym} 1540 440 0 0 {name=l97 lab=closed_late}
C {lab_pin.sym} 1580 470 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1580 440 0 1 {name=l99 lab=VSS}
T {ON waits for late copy} 1680 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MP6 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 980 640 0 0 {name=l101 lab=ON}
C {lab_pin.sym} 1020 670 0 1 {name=l102 lab=ONB}
C {lab_pin.sym} 1020 640 0 1 {name=l103 lab=VDD}
T {ONB driver, 20 fF} 1120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l104 lab=ONB}
C {lab_pin.sym} 980 800 0 0 {name=l105 lab=ON}
C {lab_pin.sym} 1020 830 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l107 lab=VSS}
T {ONB driver, 20 fF} 1120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MP7 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l109 lab=closed_b}
C {lab_pin.sym} 1020 1030 0 1 {name=l110 lab=MIDB}
C {lab_pin.sym} 1020 1000 0 1 {name=l111 lab=VDD}
T {MIDB driver, 20 fF} 1120 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1000 0 0 {name=MP8 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1540 1000 0 0 {name=l113 lab=closed_late}
C {lab_pin.sym} 1580 1030 0 1 {name=l114 lab=MIDB}
C {lab_pin.sym} 1580 1000 0 1 {name=l115 lab=VDD}
T {MIDB driver, 20 fF} 1680 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1160 0 0 {name=MN7 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l116 lab=MIDB}
C {lab_pin.sym} 980 1160 0 0 {name=l117 lab=closed_b}
C {lab_pin.sym} 1020 1190 0 1 {name=l118 lab=nand1_stack}
C {lab_pin.sym} 1020 1160 0 1 {name=l119 lab=VSS}
T {series pair, 20 fF load} 1120 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1260 0 0 {name=MN8 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l120 lab=nand1_stack}
C {lab_pin.sym} 980 1260 0 0 {name=l121 lab=closed_late}
C {lab_pin.sym} 1020 1290 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1020 1260 0 1 {name=l123 lab=VSS}
T {series pair, 20 fF load} 1120 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1460 0 0 {name=MP9 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 980 1460 0 0 {name=l125 lab=MIDB}
C {lab_pin.sym} 1020 1490 0 1 {name=l126 lab=MID}
C {lab_pin.sym} 1020 1460 0 1 {name=l127 lab=VDD}
T {MID driver, 20 fF} 1120 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1620 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1590 0 1 {name=l128 lab=MID}
C {lab_pin.sym} 980 1620 0 0 {name=l129 lab=MIDB}
C {lab_pin.sym} 1020 1650 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1020 1620 0 1 {name=l131 lab=VSS}
T {MID driver, 20 fF} 1120 1610 0 0 0.2 0.2 {}
T {Reset triggers} 2140 -830 0 0 0.3 0.3 {}
L 4 2140 -798 2700 -798 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MP10 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -730 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 2180 -700 0 0 {name=l133 lab=SETTLE}
C {lab_pin.sym} 2220 -670 0 1 {name=l134 lab=settle_b}
C {lab_pin.sym} 2220 -700 0 1 {name=l135 lab=VDD}
T {SETTLE inverse} 2320 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -540 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 1 {name=l136 lab=settle_b}
C {lab_pin.sym} 2180 -540 0 0 {name=l137 lab=SETTLE}
C {lab_pin.sym} 2220 -510 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 2220 -540 0 1 {name=l139 lab=VSS}
T {SETTLE inverse} 2320 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -340 0 0 {name=MP11 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 2180 -340 0 0 {name=l141 lab=RANGE}
C {lab_pin.sym} 2220 -310 0 1 {name=l142 lab=range_b}
C {lab_pin.sym} 2220 -340 0 1 {name=l143 lab=VDD}
T {RANGE inverse} 2320 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -180 0 0 {name=MN11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -210 0 1 {name=l144 lab=range_b}
C {lab_pin.sym} 2180 -180 0 0 {name=l145 lab=RANGE}
C {lab_pin.sym} 2220 -150 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 2220 -180 0 1 {name=l147 lab=VSS}
T {RANGE inverse} 2320 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 20 0 0 {name=RD1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -10 0 1 {name=l148 lab=SETTLE}
C {lab_pin.sym} 2200 50 0 1 {name=l149 lab=settle_late}
C {lab_pin.sym} 2180 20 0 0 {name=l150 lab=VSS}
T {trigger window} 2320 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 20 0 0 {name=CD1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 -10 0 1 {name=l151 lab=settle_late}
C {lab_pin.sym} 2760 50 0 1 {name=l152 lab=VSS}
T {trigger window} 2880 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 180 0 0 {name=RD2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 150 0 1 {name=l153 lab=RANGE}
C {lab_pin.sym} 2200 210 0 1 {name=l154 lab=range_late}
C {lab_pin.sym} 2180 180 0 0 {name=l155 lab=VSS}
T {trigger window} 2320 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 180 0 0 {name=CD2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 150 0 1 {name=l156 lab=range_late}
C {lab_pin.sym} 2760 210 0 1 {name=l157 lab=VSS}
T {trigger window} 2880 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 340 0 0 {name=RD3 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 310 0 1 {name=l158 lab=range_b}
C {lab_pin.sym} 2200 370 0 1 {name=l159 lab=range_b_late}
C {lab_pin.sym} 2180 340 0 0 {name=l160 lab=VSS}
T {trigger window} 2320 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 340 0 0 {name=CD3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 310 0 1 {name=l161 lab=range_b_late}
C {lab_pin.sym} 2760 370 0 1 {name=l162 lab=VSS}
T {trigger window} 2880 330 0 0 0.2 0.2 {}
T {Reset one-shot} 3340 -830 0 0 0.3 0.3 {}
L 4 3340 -798 3900 -798 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -700 0 0 {name=MR1 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -730 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 3380 -700 0 0 {name=l164 lab=settle_late}
C {lab_pin.sym} 3420 -670 0 1 {name=l165 lab=charge_settle}
C {lab_pin.sym} 3420 -700 0 1 {name=l166 lab=VDD}
T {late copy low, wide for slow_cold} 3520 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -600 0 0 {name=MR2 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -630 0 1 {name=l167 lab=charge_settle}
C {lab_pin.sym} 3380 -600 0 0 {name=l168 lab=settle_b}
C {lab_pin.sym} 3420 -570 0 1 {name=l169 lab=timer}
C {lab_pin.sym} 3420 -600 0 1 {name=l170 lab=VDD}
T {and SETTLE high} 3520 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -460 0 0 {name=MR3 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -490 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 3380 -460 0 0 {name=l172 lab=range_late}
C {lab_pin.sym} 3420 -430 0 1 {name=l173 lab=charge_rise}
C {lab_pin.sym} 3420 -460 0 1 {name=l174 lab=VDD}
T {late copy low} 3520 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -360 0 0 {name=MR4 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -390 0 1 {name=l175 lab=charge_rise}
C {lab_pin.sym} 3380 -360 0 0 {name=l176 lab=range_b}
C {lab_pin.sym} 3420 -330 0 1 {name=l177 lab=timer}
C {lab_pin.sym} 3420 -360 0 1 {name=l178 lab=VDD}
T {and RANGE high} 3520 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -220 0 0 {name=MR5 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -250 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 3380 -220 0 0 {name=l180 lab=range_b_late}
C {lab_pin.sym} 3420 -190 0 1 {name=l181 lab=charge_fall}
C {lab_pin.sym} 3420 -220 0 1 {name=l182 lab=VDD}
T {late copy low} 3520 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -120 0 0 {name=MR6 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -150 0 1 {name=l183 lab=charge_fall}
C {lab_pin.sym} 3380 -120 0 0 {name=l184 lab=RANGE}
C {lab_pin.sym} 3420 -90 0 1 {name=l185 lab=timer}
C {lab_pin.sym} 3420 -120 0 1 {name=l186 lab=VDD}
T {and RANGE low} 3520 -130 0 0 0.2 0.2 {}
T {Each pair charges the timer while its input and the late copy disagree, for about 120 ns.} 3340 -50 0 0 0.2 0.2 {}
T {The pair must bring the timer to VDD within that window at slow_cold.} 3340 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MR7 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 70 0 1 {name=l400 lab=hold}
C {lab_pin.sym} 3380 100 0 0 {name=l401 lab=IB}
C {lab_pin.sym} 3420 130 0 1 {name=l402 lab=stack1}
C {lab_pin.sym} 3420 100 0 1 {name=l403 lab=VSS}
T {hold discharge, eight in series:
IB/64, about 15 nA} 3520 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MR8 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l404 lab=stack1}
C {lab_pin.sym} 3380 200 0 0 {name=l405 lab=IB}
C {lab_pin.sym} 3420 230 0 1 {name=l406 lab=stack2}
C {lab_pin.sym} 3420 200 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=MR9 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 70 0 1 {name=l408 lab=stack2}
C {lab_pin.sym} 3680 100 0 0 {name=l409 lab=IB}
C {lab_pin.sym} 3720 130 0 1 {name=l410 lab=stack3}
C {lab_pin.sym} 3720 100 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 200 0 0 {name=MR10 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 170 0 1 {name=l412 lab=stack3}
C {lab_pin.sym} 3680 200 0 0 {name=l413 lab=IB}
C {lab_pin.sym} 3720 230 0 1 {name=l414 lab=stack4}
C {lab_pin.sym} 3720 200 0 1 {name=l415 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 100 0 0 {name=MR11 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 70 0 1 {name=l416 lab=stack4}
C {lab_pin.sym} 4280 100 0 0 {name=l417 lab=IB}
C {lab_pin.sym} 4320 130 0 1 {name=l418 lab=stack5}
C {lab_pin.sym} 4320 100 0 1 {name=l419 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 200 0 0 {name=MR12 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 170 0 1 {name=l420 lab=stack5}
C {lab_pin.sym} 4280 200 0 0 {name=l421 lab=IB}
C {lab_pin.sym} 4320 230 0 1 {name=l422 lab=stack6}
C {lab_pin.sym} 4320 200 0 1 {name=l423 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4600 100 0 0 {name=MR13 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 70 0 1 {name=l424 lab=stack6}
C {lab_pin.sym} 4580 100 0 0 {name=l425 lab=IB}
C {lab_pin.sym} 4620 130 0 1 {name=l426 lab=stack7}
C {lab_pin.sym} 4620 100 0 1 {name=l427 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4600 200 0 0 {name=MR14 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l428 lab=stack7}
C {lab_pin.sym} 4580 200 0 0 {name=l429 lab=IB}
C {lab_pin.sym} 4620 230 0 1 {name=l430 lab=VSS}
C {lab_pin.sym} 4620 200 0 1 {name=l431 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 100 0 0 {name=CR1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 3960 70 0 1 {name=l191 lab=timer}
C {lab_pin.sym} 3960 130 0 1 {name=l192 lab=VSS}
T {kick width, 3 us} 4080 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 300 0 0 {name=MP12 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 270 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 3380 300 0 0 {name=l194 lab=hold}
C {lab_pin.sym} 3420 330 0 1 {name=l195 lab=RSTB}
C {lab_pin.sym} 3420 300 0 1 {name=l196 lab=VDD}
T {timer trip, long L} 3520 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 460 0 0 {name=MN12 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 430 0 1 {name=l197 lab=RSTB}
C {lab_pin.sym} 3380 460 0 0 {name=l198 lab=hold}
C {lab_pin.sym} 3420 490 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3420 460 0 1 {name=l200 lab=VSS}
T {timer trip, long L} 3520 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 660 0 0 {name=MP13 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 3380 660 0 0 {name=l202 lab=RSTB}
C {lab_pin.sym} 3420 690 0 1 {name=l203 lab=RST}
C {lab_pin.sym} 3420 660 0 1 {name=l204 lab=VDD}
T {RST driver, 50 fF} 3520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 820 0 0 {name=MN13 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 790 0 1 {name=l205 lab=RST}
C {lab_pin.sym} 3380 820 0 0 {name=l206 lab=RSTB}
C {lab_pin.sym} 3420 850 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 3420 820 0 1 {name=l208 lab=VSS}
T {RST driver, 50 fF} 3520 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 100 0 0 {name=MR15 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 70 0 1 {name=l420 lab=timer}
C {lab_pin.sym} 4980 100 0 0 {name=l421 lab=IB}
C {lab_pin.sym} 5020 130 0 1 {name=l422 lab=VSS}
C {lab_pin.sym} 5020 100 0 1 {name=l423 lab=VSS}
T {timer discharge, IB/8} 5120 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 300 0 0 {name=MK1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 270 0 1 {name=l424 lab=VDD}
C {lab_pin.sym} 4980 300 0 0 {name=l425 lab=timer}
C {lab_pin.sym} 5020 330 0 1 {name=l426 lab=kick_b}
C {lab_pin.sym} 5020 300 0 1 {name=l427 lab=VDD}
T {timer trip, long L} 5120 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 460 0 0 {name=MK2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 430 0 1 {name=l428 lab=kick_b}
C {lab_pin.sym} 4980 460 0 0 {name=l429 lab=timer}
C {lab_pin.sym} 5020 490 0 1 {name=l430 lab=VSS}
C {lab_pin.sym} 5020 460 0 1 {name=l431 lab=VSS}
T {timer trip, long L} 5120 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 660 0 0 {name=MK3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 630 0 1 {name=l432 lab=VDD}
C {lab_pin.sym} 4980 660 0 0 {name=l433 lab=kick_b}
C {lab_pin.sym} 5020 690 0 1 {name=l434 lab=hold}
C {lab_pin.sym} 5020 660 0 1 {name=l435 lab=VDD}
T {charges hold to VDD during the kick, under 0.5 us at slow_cold} 5120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 100 0 0 {name=CR2 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 5400 70 0 1 {name=l436 lab=hold}
C {lab_pin.sym} 5400 130 0 1 {name=l437 lab=VSS}
T {reset width, 0.3 to 0.5 ms: over eight time
constants of the 5 V reset switch on 21 pF at slow_cold} 5520 90 0 0 0.2 0.2 {}
T {A short kick from the timer charges hold, which the stack then drains
slowly. The kick's own timer keeps the triggers' 120 ns windows short.} 5000 -50 0 0 0.2 0.2 {}
