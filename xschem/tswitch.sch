v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tswitch.sch   T-switch between the resistor and the integrator} -40 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 30 0 0 {name=p2 lab=SUMI}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VCM}
C {ipin.sym} -300 90 0 0 {name=p4 lab=ON}
C {ipin.sym} -300 120 0 0 {name=p5 lab=ONB}
C {ipin.sym} -300 150 0 0 {name=p6 lab=MID}
C {ipin.sym} -300 180 0 0 {name=p7 lab=MIDB}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=ON}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=T}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=VSS}
T {S1, small: 1 MOhm in series} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MS1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=T}
C {lab_pin.sym} -20 100 0 0 {name=l15 lab=ONB}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=A}
C {lab_pin.sym} 20 100 0 1 {name=l17 lab=VDD}
T {} 70 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MS2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=SUMI}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=ONB}
C {lab_pin.sym} 320 30 0 1 {name=l20 lab=T}
C {lab_pin.sym} 320 0 0 1 {name=l21 lab=VCM}
T {S2, well at VCM keeps its junction at the integrator offset} 370 -10 0 0 0.2 0.2 {}
T {short and narrow: 0.3 fC injection, 3 uV on 100 pF} 370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=T}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=MID}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=VCM}
C {lab_pin.sym} 620 0 0 1 {name=l25 lab=VSS}
T {S3 holds the middle node at VCM} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MS3P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l26 lab=VCM}
C {lab_pin.sym} 580 100 0 0 {name=l27 lab=MIDB}
C {lab_pin.sym} 620 130 0 1 {name=l28 lab=T}
C {lab_pin.sym} 620 100 0 1 {name=l29 lab=VDD}
T {} 670 90 0 0 0.2 0.2 {}
