v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch  constant-gm reference with five 1 uA sources} -400 -900 0 0 0.4 0.4 {}
C {opin.sym} -400 -700 0 0 {name=l1 lab=IOTA}
C {opin.sym} -400 -660 0 0 {name=l2 lab=IINT}
C {opin.sym} -400 -620 0 0 {name=l3 lab=ICMP}
C {opin.sym} -400 -580 0 0 {name=l4 lab=IAAF}
C {opin.sym} -400 -540 0 0 {name=l5 lab=IPG}
C {opin.sym} -400 -380 0 0 {name=l71 lab=IGUARD}
C {opin.sym} -400 -340 0 0 {name=l72 lab=IVCM}
C {opin.sym} -400 -300 0 0 {name=l73 lab=ITHR}
C {iopin.sym} -400 -500 0 0 {name=l6 lab=VDD}
C {iopin.sym} -400 -460 0 0 {name=l7 lab=VSS}
T {Core} -60 -830 0 0 0.3 0.3 {}
L 4 -60 -798 500 -798 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 20 -670 0 1 {name=l10 lab=ngate}
C {lab_pin.sym} 20 -700 0 1 {name=l11 lab=VDD}
T {mirror, long L for matching} 120 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 380 -700 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 420 -670 0 1 {name=l14 lab=pgate}
C {lab_pin.sym} 420 -700 0 1 {name=l15 lab=VDD}
T {mirror diode, equal to MP1} 520 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l16 lab=ngate}
C {lab_pin.sym} -20 -500 0 0 {name=l17 lab=ngate}
C {lab_pin.sym} 20 -470 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l19 lab=VSS}
T {unit device, 1 uA} 120 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MN2 L=4 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l20 lab=pgate}
C {lab_pin.sym} 380 -500 0 0 {name=l21 lab=ngate}
C {lab_pin.sym} 420 -470 0 1 {name=l22 lab=rsource}
C {lab_pin.sym} 420 -500 0 1 {name=l23 lab=VSS}
T {4 units, sets gm with R1} 520 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -380 0 0 {name=R1 L=65.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -410 0 1 {name=l24 lab=rsource}
C {lab_pin.sym} 420 -350 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 400 -380 0 0 {name=l26 lab=VSS}
T {sets 1 uA in each branch} 540 -390 0 0 0.2 0.2 {}
T {Start-up} -60 -230 0 0 0.3 0.3 {}
L 4 -60 -198 500 -198 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MS1 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l28 lab=ngate}
C {lab_pin.sym} 20 -70 0 1 {name=l29 lab=start_pull1}
C {lab_pin.sym} 20 -100 0 1 {name=l30 lab=VDD}
T {weak pull-up, few nA once running} 120 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS2 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l31 lab=start_pull1}
C {lab_pin.sym} -20 0 0 0 {name=l32 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l33 lab=start_pull2}
C {lab_pin.sym} 20 0 0 1 {name=l34 lab=VDD}
T {weak pull-up, stacked} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MS3 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l35 lab=start_pull2}
C {lab_pin.sym} -20 100 0 0 {name=l36 lab=ngate}
C {lab_pin.sym} 20 130 0 1 {name=l37 lab=start_pull3}
C {lab_pin.sym} 20 100 0 1 {name=l38 lab=VDD}
T {weak pull-up, stacked} 120 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MS4 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l39 lab=start_pull3}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=ngate}
C {lab_pin.sym} 20 230 0 1 {name=l41 lab=start}
C {lab_pin.sym} 20 200 0 1 {name=l42 lab=VDD}
T {weak pull-up, stacked} 120 190 0 0 0.2 0.2 {}
T {The pull-up stack is gated from ngate to cut its current to a few nA once the core runs.} -60 480 0 0 0.2 0.2 {}
T {Its devices stay at L=15 because the ss bin for W=0.42, L=20 fails the BSIM4 parameter check.} -60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MS5 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l43 lab=start}
C {lab_pin.sym} -20 360 0 0 {name=l44 lab=ngate}
C {lab_pin.sym} 20 390 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l46 lab=VSS}
T {holds start low while core runs} 120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MS6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l47 lab=pgate}
C {lab_pin.sym} 380 360 0 0 {name=l48 lab=start}
C {lab_pin.sym} 420 390 0 1 {name=l49 lab=ngate}
C {lab_pin.sym} 420 360 0 1 {name=l50 lab=VSS}
T {kick, from PMOS gate into NMOS gate} 520 350 0 0 0.2 0.2 {}
T {Outputs} 840 -830 0 0 0.3 0.3 {}
L 4 840 -798 1740 -798 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MO1 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 880 -700 0 0 {name=l52 lab=pgate}
C {lab_pin.sym} 920 -670 0 1 {name=l53 lab=IOTA}
C {lab_pin.sym} 920 -700 0 1 {name=l54 lab=VDD}
T {1 uA to IOTA} 1020 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -540 0 0 {name=MO2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 880 -540 0 0 {name=l56 lab=pgate}
C {lab_pin.sym} 920 -510 0 1 {name=l57 lab=IINT}
C {lab_pin.sym} 920 -540 0 1 {name=l58 lab=VDD}
T {1 uA to IINT} 1020 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MO3 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -410 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 880 -380 0 0 {name=l60 lab=pgate}
C {lab_pin.sym} 920 -350 0 1 {name=l61 lab=ICMP}
C {lab_pin.sym} 920 -380 0 1 {name=l62 lab=VDD}
T {1 uA to ICMP} 1020 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -220 0 0 {name=MO4 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -250 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 880 -220 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 920 -190 0 1 {name=l65 lab=IAAF}
C {lab_pin.sym} 920 -220 0 1 {name=l66 lab=VDD}
T {1 uA to IAAF} 1020 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MO5 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=l68 lab=pgate}
C {lab_pin.sym} 920 -30 0 1 {name=l69 lab=IPG}
C {lab_pin.sym} 920 -60 0 1 {name=l70 lab=VDD}
T {1 uA to IPG} 1020 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MO6 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l75 lab=pgate}
C {lab_pin.sym} 920 130 0 1 {name=l76 lab=IGUARD}
C {lab_pin.sym} 920 100 0 1 {name=l77 lab=VDD}
T {1 uA to IGUARD} 1020 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MO7 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 880 260 0 0 {name=l80 lab=pgate}
C {lab_pin.sym} 920 290 0 1 {name=l81 lab=IVCM}
C {lab_pin.sym} 920 260 0 1 {name=l82 lab=VDD}
T {1 uA to IVCM} 1020 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MO8 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 880 420 0 0 {name=l85 lab=pgate}
C {lab_pin.sym} 920 450 0 1 {name=l86 lab=ITHR}
C {lab_pin.sym} 920 420 0 1 {name=l87 lab=VDD}
T {1 uA to ITHR} 1020 410 0 0 0.2 0.2 {}
