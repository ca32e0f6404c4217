v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=RST}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=RSTB}
T {charging device: long lvt pfet stack, gate at VSS, off below |Vtp| in the ramp; lvt for a larger overdrive, so less spread over corners than pfet_01v8 (3x)} -20 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=R1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M2 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 lab=R2}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=R1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M3 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l9 lab=R3}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=R2}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M4 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l13 lab=R4}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 lab=R3}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l17 lab=R5}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 20 610 0 1 {name=l19 lab=R4}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M6 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l21 lab=R6}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 20 770 0 1 {name=l23 lab=R5}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=M7 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l25 lab=R7}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 930 0 1 {name=l27 lab=R6}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=M8 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l29 lab=R8}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l31 lab=R7}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M9 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l33 lab=R9}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l35 lab=R8}
C {devices/lab_pin.sym} 320 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 160 0 0 {name=M10 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 1 {name=l37 lab=R10}
C {devices/lab_pin.sym} 280 160 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 320 130 0 1 {name=l39 lab=R9}
C {devices/lab_pin.sym} 320 160 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 320 0 0 {name=M11 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 350 0 1 {name=l41 lab=R11}
C {devices/lab_pin.sym} 280 320 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 320 290 0 1 {name=l43 lab=R10}
C {devices/lab_pin.sym} 320 320 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 480 0 0 {name=M12 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l45 lab=R12}
C {devices/lab_pin.sym} 280 480 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 320 450 0 1 {name=l47 lab=R11}
C {devices/lab_pin.sym} 320 480 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 640 0 0 {name=M13 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l49 lab=R13}
C {devices/lab_pin.sym} 280 640 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 320 610 0 1 {name=l51 lab=R12}
C {devices/lab_pin.sym} 320 640 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=M14 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 1 {name=l53 lab=X}
C {devices/lab_pin.sym} 280 800 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 320 770 0 1 {name=l55 lab=R13}
C {devices/lab_pin.sym} 320 800 0 1 {name=l56 lab=VDD}
T {timing capacitor, kit MIM unit, 0.8 pF} 580 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C15 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l57 lab=X}
C {devices/lab_pin.sym} 600 30 0 1 {name=l58 lab=VSS}
T {detector: strong pfet, weak nfet, trips near VDD - |Vtp|, which tracks the charging overdrive} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l59 lab=Y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l60 lab=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M17 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l63 lab=Y}
C {devices/lab_pin.sym} 880 160 0 0 {name=l64 lab=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 920 160 0 1 {name=l66 lab=VSS}
T {Schmitt trigger on Y} 1180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l67 lab=SN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l68 lab=Y}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l71 lab=S}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l72 lab=Y}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l73 lab=SN}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l76 lab=S}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l77 lab=SN}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l79 lab=SP}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l80 lab=Y}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l83 lab=S}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l84 lab=Y}
C {devices/lab_pin.sym} 1220 610 0 1 {name=l85 lab=SP}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l88 lab=S}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l89 lab=SP}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l90 lab=VDD}
T {drivers, 100 fF each} 1480 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l91 lab=RST}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l92 lab=S}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l95 lab=RST}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l96 lab=S}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l99 lab=RSTB}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l100 lab=RST}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l103 lab=RSTB}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l104 lab=RST}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l106 lab=VDD}
