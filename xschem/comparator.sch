v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=OUTN}
T {StrongARM; outputs active low: OUTP falls when INP > INN; tail: CLK high evaluates} -20 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair lvt: overdrive at 0.75 V common mode, ss_cold; W L for offset sigma < 10 mV} 280 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=XP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 160 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} 280 160 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 320 190 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 320 160 0 1 {name=l12 lab=VSS}
T {cross-coupled nfets} 580 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=XP}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 580 160 0 0 {name=l18 lab=OUTP}
C {devices/lab_pin.sym} 620 190 0 1 {name=l19 lab=XN}
C {devices/lab_pin.sym} 620 160 0 1 {name=l20 lab=VSS}
T {cross-coupled pfets} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=OUTN}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 880 160 0 0 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} 920 130 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 920 160 0 1 {name=l28 lab=VDD}
T {reset of outputs and both internal nodes while CLK low} 1180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l37 lab=XP}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l41 lab=XN}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l44 lab=VDD}
