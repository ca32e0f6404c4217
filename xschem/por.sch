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
T {RST holds through the supply ramp and about C n Ut / I after its end (ramp timer), and on a slow ramp until VDD passes 1.03-1.47 V, tracking Vtn + |Vtp| (level detector, which feeds the timer)} -20 -190 0 0 0.25 0.25 {}
T {ramp timer: CR passes C dVDD/dt into the diode MD; after the ramp G decays through MD as C n Ut / t, whatever the process; MM (17 x MD) holds XT low until that falls below the pull-up current} -20 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CR model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=G}
T {0.8 pF; with the gate of MM about 1 pF on G} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=G}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=G}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 lab=VSS}
T {2 x 2 um: MM and MD match to a few % (their ratio sets the time)} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MM L=2 W=2 nf=1 mult=17 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=XT}
C {devices/lab_pin.sym} 620 30 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=G}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=VSS}
T {17 x MD: release 2.4-4.3 us over corners and crossings} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MR1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l12 lab=P1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MR2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l15 lab=P1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l16 lab=P2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MR3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l19 lab=P2}
C {devices/lab_pin.sym} 620 230 0 1 {name=l20 lab=XT}
C {devices/lab_pin.sym} 580 200 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l22 lab=VDD}
T {pull-up of XT, 0.23 / 0.38 / 0.53 uA (ss_cold / tt / ff_hot): Ut rises with it from cold to hot, so C n Ut / I spreads 1.8x} 40 240 0 0 0.2 0.2 {}
T {level detector: E high until the stack MS1, MR4-MR7, MS3 conducts (VDD about Vtp + Vtn + its drop); while E is high MNJ feeds G and MNX holds XT, so the timer runs from the crossing} -20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MS1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l24 lab=D1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l25 lab=D1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 450 0 0 {name=MR4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l27 lab=R1}
C {devices/lab_pin.sym} 320 480 0 1 {name=l28 lab=D1}
C {devices/lab_pin.sym} 280 450 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 320 450 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=MR5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l31 lab=R2}
C {devices/lab_pin.sym} 620 480 0 1 {name=l32 lab=R1}
C {devices/lab_pin.sym} 580 450 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 620 450 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 450 0 0 {name=MR6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l35 lab=R3}
C {devices/lab_pin.sym} 920 480 0 1 {name=l36 lab=R2}
C {devices/lab_pin.sym} 880 450 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 920 450 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 450 0 0 {name=MR7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l39 lab=D}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l40 lab=R3}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l42 lab=VSS}
T {long nfets as resistor: the crossing falls where the stack current is resistor-limited, 1.03-1.47 V over corners and crossings on a 1 ms ramp; most of the 0.30 uA the por draws at tt} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MS3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l43 lab=D}
C {devices/lab_pin.sym} 20 680 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} -20 650 0 0 {name=l45 lab=D}
C {devices/lab_pin.sym} 20 650 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MNE1 L=1 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 620 0 1 {name=l47 lab=E}
C {devices/lab_pin.sym} 320 680 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 280 650 0 0 {name=l49 lab=D}
C {devices/lab_pin.sym} 320 650 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=MNE2 L=1 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 1 {name=l51 lab=E}
C {devices/lab_pin.sym} 620 680 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 580 650 0 0 {name=l53 lab=D}
C {devices/lab_pin.sym} 620 650 0 1 {name=l54 lab=VSS}
T {mirror 3.5:1 onto E, two units} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 650 0 0 {name=MPU1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 620 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 920 680 0 1 {name=l56 lab=U1}
C {devices/lab_pin.sym} 880 650 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 920 650 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 650 0 0 {name=MPU2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l59 lab=U1}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l60 lab=U2}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 650 0 0 {name=MPG L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l63 lab=U2}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l64 lab=E}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l65 lab=RSTB}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l66 lab=VDD}
T {pull-up of E, on only while RSTB is low: no current once released} 940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MNJ L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l68 lab=G}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l69 lab=EH}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l70 lab=VSS}
T {feeds G while EH is high} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 650 0 0 {name=MNX L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l71 lab=XT}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l73 lab=EH}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l74 lab=VSS}
T {holds XT low while EH is high, where VDD is too low for MNJ to feed G} 1840 690 0 0 0.2 0.2 {}
T {E moves over a few hundred mV of VDD; two inverters square it: EH falls where E crosses about VDD/2} -20 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MEP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 930 0 1 {name=l76 lab=EB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l77 lab=E}
C {devices/lab_pin.sym} 20 900 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MEN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l79 lab=EB}
C {devices/lab_pin.sym} 320 930 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 280 900 0 0 {name=l81 lab=E}
C {devices/lab_pin.sym} 320 900 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MEP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 620 930 0 1 {name=l84 lab=EH}
C {devices/lab_pin.sym} 580 900 0 0 {name=l85 lab=EB}
C {devices/lab_pin.sym} 620 900 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MEN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l87 lab=EH}
C {devices/lab_pin.sym} 920 930 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 880 900 0 0 {name=l89 lab=EB}
C {devices/lab_pin.sym} 920 900 0 1 {name=l90 lab=VSS}
T {inverter on XT} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l92 lab=Y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l93 lab=XT}
C {devices/lab_pin.sym} 920 0 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l95 lab=Y}
C {devices/lab_pin.sym} 920 190 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 880 160 0 0 {name=l97 lab=XT}
C {devices/lab_pin.sym} 920 160 0 1 {name=l98 lab=VSS}
T {Schmitt trigger on Y} 1180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l99 lab=SN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l101 lab=Y}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l103 lab=S}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l104 lab=SN}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l105 lab=Y}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l108 lab=SN}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l109 lab=S}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l112 lab=SP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l113 lab=Y}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l115 lab=SP}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l116 lab=S}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l117 lab=Y}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l119 lab=SP}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l121 lab=S}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l122 lab=VDD}
T {drivers: RST about 0.33 pF (12 reset switches and wiring), RSTB about 0.33 pF and the latch} 1780 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l123 lab=RST}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l125 lab=S}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l128 lab=RST}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l129 lab=S}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l131 lab=RSTB}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l133 lab=RST}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l136 lab=RSTB}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l137 lab=RST}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l138 lab=VDD}
