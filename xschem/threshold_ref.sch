v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
threshold_ref.sch  hysteresis thresholds about the filtered baseline
------------------------------------------------} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -160 -400 0 0 {name=p1 lab=FILT}
C {ipin.sym} -160 -370 0 0 {name=p2 lab=REF_HI}
C {ipin.sym} -160 -340 0 0 {name=p3 lab=REF_CM}
C {opin.sym} -160 -310 0 0 {name=p4 lab=VTH_HI}
C {opin.sym} -160 -280 0 0 {name=p5 lab=VTH_LO}
C {ipin.sym} -160 -250 0 0 {name=p6 lab=IB}
C {iopin.sym} -160 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -160 -190 0 0 {name=p8 lab=VSS}
T {Bias} 0 -420 0 0 0.3 0.3 {}
L 4 0 -388 560 -388 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -290 0 0 {name=M1 L=4 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -290 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -260 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -290 0 1 {name=l4 lab=VSS}
T {IB diode, 1 uA} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -190 0 0 {name=M2 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l5 lab=tail_buf}
C {lab_pin.sym} -20 -190 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=VSS}
T {buffer tail, 0.25 uA} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -90 0 0 {name=M3 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l9 lab=tail_ref}
C {lab_pin.sym} -20 -90 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 20 -60 0 1 {name=l11 lab=stack_ref}
C {lab_pin.sym} 20 -90 0 1 {name=l12 lab=VSS}
T {OTA tail, 30 nA, sets the loop crossing} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 10 0 0 {name=M4 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l13 lab=stack_ref}
C {lab_pin.sym} -20 10 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 20 40 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 10 0 1 {name=l16 lab=VSS}
T {lower half of the stack} 60 0 0 0 0.2 0.2 {}
T {Reference OTA} 700 -420 0 0 0.3 0.3 {}
L 4 700 -388 1260 -388 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -290 0 0 {name=M5 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -320 0 1 {name=l17 lab=ota_d}
C {lab_pin.sym} 680 -290 0 0 {name=l18 lab=REF_CM}
C {lab_pin.sym} 720 -260 0 1 {name=l19 lab=tail_ref}
C {lab_pin.sym} 720 -290 0 1 {name=l20 lab=VSS}
T {pair, long for 54 dB loop gain} 760 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -190 0 0 {name=M6 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -220 0 1 {name=l21 lab=ngate}
C {lab_pin.sym} 680 -190 0 0 {name=l22 lab=xref}
C {lab_pin.sym} 720 -160 0 1 {name=l23 lab=tail_ref}
C {lab_pin.sym} 720 -190 0 1 {name=l24 lab=VSS}
T {matches M5} 760 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -90 0 0 {name=M7 L=10 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -60 0 1 {name=l25 lab=ota_d}
C {lab_pin.sym} 680 -90 0 0 {name=l26 lab=ota_d}
C {lab_pin.sym} 720 -120 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 720 -90 0 1 {name=l28 lab=VDD}
T {load diode, 0.1 % offset share} 760 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 10 0 0 {name=M8 L=10 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 40 0 1 {name=l29 lab=ngate}
C {lab_pin.sym} 680 10 0 0 {name=l30 lab=ota_d}
C {lab_pin.sym} 720 -20 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 720 10 0 1 {name=l32 lab=VDD}
T {matches M7} 760 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 110 0 0 {name=C1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 80 0 1 {name=l33 lab=ngate}
C {lab_pin.sym} 700 140 0 1 {name=l34 lab=VSS}
T {3.6 pF, half of the dominant pole} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 210 0 0 {name=C2 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 180 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 700 240 0 1 {name=l36 lab=ngate}
T {other half, returned to VDD} 760 200 0 0 0.2 0.2 {}
T {Reference current} 1400 -420 0 0 0.3 0.3 {}
L 4 1400 -388 1960 -388 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -290 0 0 {name=M9 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -320 0 1 {name=l37 lab=pgate}
C {lab_pin.sym} 1380 -290 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 1420 -260 0 1 {name=l39 lab=src_ref}
C {lab_pin.sym} 1420 -290 0 1 {name=l40 lab=VSS}
T {80 um2, 0.2 % against M12} 1460 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -190 0 0 {name=R1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -220 0 1 {name=l41 lab=src_ref}
C {lab_pin.sym} 1400 -160 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1380 -190 0 0 {name=l43 lab=VSS}
T {degeneration, 0.25 V} 1460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -90 0 0 {name=M10 L=20 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -60 0 1 {name=l44 lab=pgate}
C {lab_pin.sym} 1380 -90 0 0 {name=l45 lab=pgate}
C {lab_pin.sym} 1420 -120 0 1 {name=l46 lab=deg_ref}
C {lab_pin.sym} 1420 -90 0 1 {name=l47 lab=VDD}
T {mirror diode, low Vt keeps pgate above M9} 1460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 10 0 0 {name=R2 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -20 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1400 40 0 1 {name=l49 lab=deg_ref}
C {lab_pin.sym} 1380 10 0 0 {name=l50 lab=VSS}
T {degeneration, 0.25 V} 1460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 110 0 0 {name=M11 L=20 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 140 0 1 {name=l51 lab=xref}
C {lab_pin.sym} 1380 110 0 0 {name=l52 lab=pgate}
C {lab_pin.sym} 1420 80 0 1 {name=l53 lab=deg_x}
C {lab_pin.sym} 1420 110 0 1 {name=l54 lab=VDD}
T {240 um2, 0.3 % against M10} 1460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 210 0 0 {name=R3 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 180 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1400 240 0 1 {name=l56 lab=deg_x}
C {lab_pin.sym} 1380 210 0 0 {name=l57 lab=VSS}
T {matches R2} 1460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 310 0 0 {name=M12 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 280 0 1 {name=l58 lab=VTH_LO}
C {lab_pin.sym} 1380 310 0 0 {name=l59 lab=ngate}
C {lab_pin.sym} 1420 340 0 1 {name=l60 lab=src_lo}
C {lab_pin.sym} 1420 310 0 1 {name=l61 lab=VSS}
T {sinks the string current} 1460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 410 0 0 {name=R4 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 380 0 1 {name=l62 lab=src_lo}
C {lab_pin.sym} 1400 440 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1380 410 0 0 {name=l64 lab=VSS}
T {matches R1} 1460 400 0 0 0.2 0.2 {}
T {Reference string} 2100 -420 0 0 0.3 0.3 {}
L 4 2100 -388 2660 -388 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -290 0 0 {name=R5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -320 0 1 {name=l65 lab=xref}
C {lab_pin.sym} 2100 -260 0 1 {name=l66 lab=x1}
C {lab_pin.sym} 2080 -290 0 0 {name=l67 lab=VSS}
T {unit, 400 kOhm, 9 units carry 0.25 uA} 2160 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -190 0 0 {name=R6 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -220 0 1 {name=l68 lab=x1}
C {lab_pin.sym} 2100 -160 0 1 {name=l69 lab=x2}
C {lab_pin.sym} 2080 -190 0 0 {name=l70 lab=VSS}
T {unit} 2160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -90 0 0 {name=R7 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -120 0 1 {name=l71 lab=x2}
C {lab_pin.sym} 2100 -60 0 1 {name=l72 lab=x3}
C {lab_pin.sym} 2080 -90 0 0 {name=l73 lab=VSS}
T {unit} 2160 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 10 0 0 {name=R8 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -20 0 1 {name=l74 lab=x3}
C {lab_pin.sym} 2100 40 0 1 {name=l75 lab=x4}
C {lab_pin.sym} 2080 10 0 0 {name=l76 lab=VSS}
T {unit} 2160 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 110 0 0 {name=R9 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 80 0 1 {name=l77 lab=x4}
C {lab_pin.sym} 2100 140 0 1 {name=l78 lab=x5}
C {lab_pin.sym} 2080 110 0 0 {name=l79 lab=VSS}
T {unit} 2160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 210 0 0 {name=R10 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 180 0 1 {name=l80 lab=x5}
C {lab_pin.sym} 2100 240 0 1 {name=l81 lab=x6}
C {lab_pin.sym} 2080 210 0 0 {name=l82 lab=VSS}
T {unit} 2160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 310 0 0 {name=R11 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 280 0 1 {name=l83 lab=x6}
C {lab_pin.sym} 2100 340 0 1 {name=l84 lab=x7}
C {lab_pin.sym} 2080 310 0 0 {name=l85 lab=VSS}
T {unit} 2160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 410 0 0 {name=R12 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 380 0 1 {name=l86 lab=x7}
C {lab_pin.sym} 2100 440 0 1 {name=l87 lab=x8}
C {lab_pin.sym} 2080 410 0 0 {name=l88 lab=VSS}
T {unit} 2160 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 510 0 0 {name=R13 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 480 0 1 {name=l89 lab=x8}
C {lab_pin.sym} 2100 540 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2080 510 0 0 {name=l91 lab=VSS}
T {unit} 2160 500 0 0 0.2 0.2 {}
T {Threshold string} 2800 -420 0 0 0.3 0.3 {}
L 4 2800 -388 3360 -388 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -290 0 0 {name=R14 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -320 0 1 {name=l92 lab=VTH_HI}
C {lab_pin.sym} 2800 -260 0 1 {name=l93 lab=t1}
C {lab_pin.sym} 2780 -290 0 0 {name=l94 lab=VSS}
T {unit} 2860 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -190 0 0 {name=R15 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -220 0 1 {name=l95 lab=t1}
C {lab_pin.sym} 2800 -160 0 1 {name=l96 lab=mid}
C {lab_pin.sym} 2780 -190 0 0 {name=l97 lab=VSS}
T {unit} 2860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -90 0 0 {name=R16 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -120 0 1 {name=l98 lab=mid}
C {lab_pin.sym} 2800 -60 0 1 {name=l99 lab=b1}
C {lab_pin.sym} 2780 -90 0 0 {name=l100 lab=VSS}
T {unit} 2860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 10 0 0 {name=R17 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -20 0 1 {name=l101 lab=b1}
C {lab_pin.sym} 2800 40 0 1 {name=l102 lab=VTH_LO}
C {lab_pin.sym} 2780 10 0 0 {name=l103 lab=VSS}
T {unit} 2860 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 110 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 80 0 1 {name=l104 lab=VTH_HI}
C {lab_pin.sym} 2800 140 0 1 {name=l105 lab=VSS}
T {1 pF for the mux charge} 2860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 210 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 180 0 1 {name=l106 lab=VTH_LO}
C {lab_pin.sym} 2800 240 0 1 {name=l107 lab=VSS}
T {1 pF for the mux charge} 2860 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 310 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 280 0 1 {name=l108 lab=VTH_HI}
C {lab_pin.sym} 2800 340 0 1 {name=l109 lab=mid}
T {1.9 pF, cancels the pole at mid} 2860 300 0 0 0.2 0.2 {}
T {Buffer} 3500 -420 0 0 0.3 0.3 {}
L 4 3500 -388 4060 -388 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -290 0 0 {name=M13 L=10 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -320 0 1 {name=l110 lab=buf_d}
C {lab_pin.sym} 3480 -290 0 0 {name=l111 lab=mid}
C {lab_pin.sym} 3520 -260 0 1 {name=l112 lab=tail_buf}
C {lab_pin.sym} 3520 -290 0 1 {name=l113 lab=VSS}
T {200 um2 for 0.6 mV offset} 3560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -190 0 0 {name=M14 L=10 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -220 0 1 {name=l114 lab=buf_o}
C {lab_pin.sym} 3480 -190 0 0 {name=l115 lab=FILT}
C {lab_pin.sym} 3520 -160 0 1 {name=l116 lab=tail_buf}
C {lab_pin.sym} 3520 -190 0 1 {name=l117 lab=VSS}
T {matches M13} 3560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -90 0 0 {name=M15 L=4 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -60 0 1 {name=l118 lab=buf_d}
C {lab_pin.sym} 3480 -90 0 0 {name=l119 lab=buf_d}
C {lab_pin.sym} 3520 -120 0 1 {name=l120 lab=deg_d}
C {lab_pin.sym} 3520 -90 0 1 {name=l121 lab=VDD}
T {load diode, wide for headroom} 3560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 10 0 0 {name=R18 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -20 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3500 40 0 1 {name=l123 lab=deg_d}
C {lab_pin.sym} 3480 10 0 0 {name=l124 lab=VSS}
T {0.1 V, cuts the load offset share to a quarter} 3560 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 110 0 0 {name=M16 L=4 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 140 0 1 {name=l125 lab=buf_o}
C {lab_pin.sym} 3480 110 0 0 {name=l126 lab=buf_d}
C {lab_pin.sym} 3520 80 0 1 {name=l127 lab=deg_o}
C {lab_pin.sym} 3520 110 0 1 {name=l128 lab=VDD}
T {matches M15} 3560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 210 0 0 {name=R19 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 180 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 3500 240 0 1 {name=l130 lab=deg_o}
C {lab_pin.sym} 3480 210 0 0 {name=l131 lab=VSS}
T {matches R18} 3560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 310 0 0 {name=M17 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 340 0 1 {name=l132 lab=VTH_HI}
C {lab_pin.sym} 3480 310 0 0 {name=l133 lab=buf_o}
C {lab_pin.sym} 3520 280 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 3520 310 0 1 {name=l135 lab=VDD}
T {output, W sets buf_o equal to buf_d at tt} 3560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 410 0 0 {name=R20 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 380 0 1 {name=l136 lab=buf_o}
C {lab_pin.sym} 3500 440 0 1 {name=l137 lab=miller}
C {lab_pin.sym} 3480 410 0 0 {name=l138 lab=VSS}
T {Miller zero, cancels the output pole} 3560 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 510 0 0 {name=C6 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 480 0 1 {name=l139 lab=miller}
C {lab_pin.sym} 3500 540 0 1 {name=l140 lab=VTH_HI}
T {3 pF, crossing near 150 kHz} 3560 500 0 0 0.2 0.2 {}
T {The loop holds REF_CM across 9 units, and M12 draws the same current through the 2 units on each side of mid, so each threshold sits 2/9 REF_CM (200 mV) from FILT.} 0 700 0 0 0.2 0.2 {}
T {The buffer drives VTH_HI and M12 sinks the whole string, so both distances come from one current and no mismatch current flows into the buffer.} 0 740 0 0 0.2 0.2 {}
T {REF_HI is not used. M11 keeps more headroom on 1.62 V with its drain at REF_CM than at REF_HI.} 0 780 0 0 0.2 0.2 {}
T {C2 goes to VDD so that ngate starts near its rest after a fast supply ramp. The thresholds then settle within 0.2 ms instead of 0.5 ms.} 0 820 0 0 0.2 0.2 {}
