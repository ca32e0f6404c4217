v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=SB}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=RB}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=RSTB}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=QB}
T {NAND latch; SB low sets QI} -20 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=QI_n0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=QI}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=QBI}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=QI_n0}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 lab=QI}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=SB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l13 lab=QI}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=QBI}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
T {RB low or RSTB low sets QBI, so Q = 0 in reset; SB and RB see equal gates, since unequal loads on the comparator outputs are an offset} 280 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=QBI_n0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=RB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l21 lab=QBI_n1}
C {devices/lab_pin.sym} 280 160 0 0 {name=l22 lab=QI}
C {devices/lab_pin.sym} 320 190 0 1 {name=l23 lab=QBI_n0}
C {devices/lab_pin.sym} 320 160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l25 lab=QBI}
C {devices/lab_pin.sym} 280 320 0 0 {name=l26 lab=RSTB}
C {devices/lab_pin.sym} 320 350 0 1 {name=l27 lab=QBI_n1}
C {devices/lab_pin.sym} 320 320 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l29 lab=QBI}
C {devices/lab_pin.sym} 280 480 0 0 {name=l30 lab=RB}
C {devices/lab_pin.sym} 320 450 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 320 480 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 640 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l33 lab=QBI}
C {devices/lab_pin.sym} 280 640 0 0 {name=l34 lab=QI}
C {devices/lab_pin.sym} 320 610 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 320 640 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 1 {name=l37 lab=QBI}
C {devices/lab_pin.sym} 280 800 0 0 {name=l38 lab=RSTB}
C {devices/lab_pin.sym} 320 770 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l40 lab=VDD}
T {Q taken from QBI: forced low by RSTB; drives refsel and BS pad (about 40 fF)} 580 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l41 lab=Q}
C {devices/lab_pin.sym} 580 0 0 0 {name=l42 lab=QBI}
C {devices/lab_pin.sym} 620 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 1 {name=l45 lab=Q}
C {devices/lab_pin.sym} 580 160 0 0 {name=l46 lab=QBI}
C {devices/lab_pin.sym} 620 130 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 620 160 0 1 {name=l48 lab=VDD}
T {QB buffer, same size for equal latch loads} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l49 lab=QB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 lab=QI}
C {devices/lab_pin.sym} 920 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l53 lab=QB}
C {devices/lab_pin.sym} 880 160 0 0 {name=l54 lab=QI}
C {devices/lab_pin.sym} 920 130 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 920 160 0 1 {name=l56 lab=VDD}
