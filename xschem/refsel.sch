v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=P1D}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=D}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=DP}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=DPB}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=DN}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=DNB}
T {DP, DPB, DN, DNB each drive 149-160 fF (extracted first integrator, int2, wiring; tt). P1D falls with P1, so the DAC gates} -20 -200 0 0 0.2 0.2 {}
T {must be off within the gap chain: a small NAND, then DP from it and DPB one small stage later; off by the strong device.} -20 -175 0 0 0.2 0.2 {}
T {D inverted for the negative branch} -20 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DI}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=DI}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {DP = P1D AND D} 280 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=XP_n0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=P1D}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l13 lab=XP}
C {devices/lab_pin.sym} 280 160 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 320 190 0 1 {name=l15 lab=XP_n0}
C {devices/lab_pin.sym} 320 160 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 350 0 1 {name=l17 lab=XP}
C {devices/lab_pin.sym} 280 320 0 0 {name=l18 lab=P1D}
C {devices/lab_pin.sym} 320 290 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 320 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l21 lab=XP}
C {devices/lab_pin.sym} 280 480 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 320 450 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 320 480 0 1 {name=l24 lab=VDD}
T {NAND: about 15 fF of gates} 360 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=YP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=XP}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 1 {name=l29 lab=YP}
C {devices/lab_pin.sym} 580 160 0 0 {name=l30 lab=XP}
C {devices/lab_pin.sym} 620 130 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 160 0 1 {name=l32 lab=VDD}
T {prebuffer of DPB} 660 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l33 lab=DP}
C {devices/lab_pin.sym} 580 320 0 0 {name=l34 lab=XP}
C {devices/lab_pin.sym} 620 350 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 320 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M10 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 1 {name=l37 lab=DP}
C {devices/lab_pin.sym} 580 480 0 0 {name=l38 lab=XP}
C {devices/lab_pin.sym} 620 450 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 480 0 1 {name=l40 lab=VDD}
T {149 fF: 2 um pull-down (off), 3 um pull-up} 660 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 1 {name=l41 lab=DPB}
C {devices/lab_pin.sym} 580 640 0 0 {name=l42 lab=YP}
C {devices/lab_pin.sym} 620 670 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 640 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M12 L=0.15 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l45 lab=DPB}
C {devices/lab_pin.sym} 580 800 0 0 {name=l46 lab=YP}
C {devices/lab_pin.sym} 620 770 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 620 800 0 1 {name=l48 lab=VDD}
T {160 fF: 6 um pull-up (off), 1 um pull-down} 660 700 0 0 0.15 0.15 {}
T {DN = P1D AND not D} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l49 lab=XN_n0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l50 lab=P1D}
C {devices/lab_pin.sym} 920 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l53 lab=XN}
C {devices/lab_pin.sym} 880 160 0 0 {name=l54 lab=DI}
C {devices/lab_pin.sym} 920 190 0 1 {name=l55 lab=XN_n0}
C {devices/lab_pin.sym} 920 160 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l57 lab=XN}
C {devices/lab_pin.sym} 880 320 0 0 {name=l58 lab=P1D}
C {devices/lab_pin.sym} 920 290 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 920 320 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 1 {name=l61 lab=XN}
C {devices/lab_pin.sym} 880 480 0 0 {name=l62 lab=DI}
C {devices/lab_pin.sym} 920 450 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 920 480 0 1 {name=l64 lab=VDD}
T {NAND: about 15 fF of gates} 960 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l65 lab=YN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=XN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l69 lab=YN}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l70 lab=XN}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l72 lab=VDD}
T {prebuffer of DNB} 1260 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l73 lab=DN}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l74 lab=XN}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M20 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l77 lab=DN}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l78 lab=XN}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l80 lab=VDD}
T {149 fF: 2 um pull-down (off), 3 um pull-up} 1260 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l81 lab=DNB}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l82 lab=YN}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M22 L=0.15 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l85 lab=DNB}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l86 lab=YN}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l88 lab=VDD}
T {160 fF: 6 um pull-up (off), 1 um pull-down} 1260 700 0 0 0.15 0.15 {}
