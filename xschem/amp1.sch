v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=SENP}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=SENN}
T {degeneration, shared by both sides; gates on SENP/SENN set the current} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPTA L=4 W=8.16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 1.2 x: 1 dB more gain over the swing at ff 1.62 V 125 C for 3 uA more at tt} 60 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=XP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=SENP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {long: self-biased current, near saturation for CM rejection} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 0 0 0 {name=MPTB L=4 W=8.16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 1.2 x, as MPTA} 390 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 30 0 1 {name=l5 lab=XP}
C {devices/lab_pin.sym} 350 -30 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 310 0 0 0 {name=l7 lab=SENN}
C {devices/lab_pin.sym} 350 0 0 1 {name=l8 lab=VDD}
T {pair on both outputs: DM cancels at XP} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=MNTA L=4 W=2.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W 1.2 x with the P pair, so the trip point moves 4 mV only} 720 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} 680 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 640 0 0 0 {name=l11 lab=SENP}
C {devices/lab_pin.sym} 680 0 0 1 {name=l12 lab=VSS}
T {P/N ratio puts the trip point near mid-rail} 720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 0 0 0 {name=MNTB L=4 W=2.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W 1.2 x, as MNTA} 1050 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1010 -30 0 1 {name=l13 lab=XN}
C {devices/lab_pin.sym} 1010 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 970 0 0 0 {name=l15 lab=SENN}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l16 lab=VSS}
T {side 1: INP drives OUTN} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPI1 L=1 W=26 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=YP1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 lab=XP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=INP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {wide: weak inversion, gm/I; L=1 for Vth and ro} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 200 0 0 {name=MPC1 L=1 W=78 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 1.5 x: lower Vdsat for the 0.1 V of Vds left at the top of the swing, ff 1.62 V 125 C} 390 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 230 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 350 170 0 1 {name=l22 lab=YP1}
C {devices/lab_pin.sym} 310 200 0 0 {name=l23 lab=PCAS}
C {devices/lab_pin.sym} 350 200 0 1 {name=l24 lab=VDD}
T {cascode: gain} 390 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 200 0 0 {name=MNC1 L=1 W=39 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W 1.5 x: lower Vdsat for the 0.06 V left at the bottom of the swing} 720 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 170 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 680 230 0 1 {name=l26 lab=YN1}
C {devices/lab_pin.sym} 640 200 0 0 {name=l27 lab=NCAS}
C {devices/lab_pin.sym} 680 200 0 1 {name=l28 lab=VSS}
T {cascode: gain} 720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 200 0 0 {name=MNI1 L=0.5 W=13 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 170 0 1 {name=l29 lab=YN1}
C {devices/lab_pin.sym} 1010 230 0 1 {name=l30 lab=XN}
C {devices/lab_pin.sym} 970 200 0 0 {name=l31 lab=INP}
C {devices/lab_pin.sym} 1010 200 0 1 {name=l32 lab=VSS}
T {weak inversion: Vgs below Vth keeps the tail saturated} 1050 240 0 0 0.2 0.2 {}
T {side 2: INN drives OUTP} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPI2 L=1 W=26 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=YP2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l34 lab=XP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=INN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 400 0 0 {name=MPC2 L=1 W=78 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 1.5 x, as MPC1} 390 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 430 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 350 370 0 1 {name=l38 lab=YP2}
C {devices/lab_pin.sym} 310 400 0 0 {name=l39 lab=PCAS}
C {devices/lab_pin.sym} 350 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 400 0 0 {name=MNC2 L=1 W=39 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W 1.5 x, as MNC1} 720 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 370 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 680 430 0 1 {name=l42 lab=YN2}
C {devices/lab_pin.sym} 640 400 0 0 {name=l43 lab=NCAS}
C {devices/lab_pin.sym} 680 400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 400 0 0 {name=MNI2 L=0.5 W=13 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 370 0 1 {name=l45 lab=YN2}
C {devices/lab_pin.sym} 1010 430 0 1 {name=l46 lab=XN}
C {devices/lab_pin.sym} 970 400 0 0 {name=l47 lab=INN}
C {devices/lab_pin.sym} 1010 400 0 1 {name=l48 lab=VSS}
T {CMFB N: load pair on SENP/SENN, level shift from XN (diode over triode) gives NCAS} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MBNLA L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=NCAS}
C {devices/lab_pin.sym} 20 570 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=SENP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {load pair: current tracks the tails} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 600 0 0 {name=MBNLB L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 630 0 1 {name=l53 lab=NCAS}
C {devices/lab_pin.sym} 350 570 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 310 600 0 0 {name=l55 lab=SENN}
C {devices/lab_pin.sym} 350 600 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 600 0 0 {name=MBND L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 1 {name=l57 lab=NCAS}
C {devices/lab_pin.sym} 680 630 0 1 {name=l58 lab=BYN}
C {devices/lab_pin.sym} 640 600 0 0 {name=l59 lab=NCAS}
C {devices/lab_pin.sym} 680 600 0 1 {name=l60 lab=VSS}
T {diode: cascode replica} 720 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 600 0 0 {name=MBNT L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 570 0 1 {name=l61 lab=BYN}
C {devices/lab_pin.sym} 1010 630 0 1 {name=l62 lab=XN}
C {devices/lab_pin.sym} 970 600 0 0 {name=l63 lab=NCAS}
C {devices/lab_pin.sym} 1010 600 0 1 {name=l64 lab=VSS}
T {triode: input Vds about 0.13 V} 1050 640 0 0 0.2 0.2 {}
T {CMFB P: load pair on SENP/SENN, level shift from XP gives PCAS} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MBPLA L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=PCAS}
C {devices/lab_pin.sym} 20 830 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 lab=SENP}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {load pair: long, low current} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 800 0 0 {name=MBPLB L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 770 0 1 {name=l69 lab=PCAS}
C {devices/lab_pin.sym} 350 830 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 310 800 0 0 {name=l71 lab=SENN}
C {devices/lab_pin.sym} 350 800 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 800 0 0 {name=MBPD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 830 0 1 {name=l73 lab=PCAS}
C {devices/lab_pin.sym} 680 770 0 1 {name=l74 lab=BYP}
C {devices/lab_pin.sym} 640 800 0 0 {name=l75 lab=PCAS}
C {devices/lab_pin.sym} 680 800 0 1 {name=l76 lab=VDD}
T {diode: cascode replica} 720 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 990 800 0 0 {name=MBPT L=1 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 830 0 1 {name=l77 lab=BYP}
C {devices/lab_pin.sym} 1010 770 0 1 {name=l78 lab=XP}
C {devices/lab_pin.sym} 970 800 0 0 {name=l79 lab=PCAS}
C {devices/lab_pin.sym} 1010 800 0 1 {name=l80 lab=VDD}
T {triode: input Vsd about 0.15 V} 1050 840 0 0 0.2 0.2 {}
T {new inverter (V.B): complementary lvt pair per side, shared degeneration, lvt cascodes} -400 -600 0 0 0.25 0.25 {}
T {SENP/SENN tie to OUTP/OUTN one level up; no positive feedback} -400 -570 0 0 0.25 0.25 {}
T {sized for gm at ss_cold, current at tt} -400 -540 0 0 0.25 0.25 {}
