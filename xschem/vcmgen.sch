v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=VCM}
T {replica half of amp1 at 1/10 width, input tied to output: VCM tracks the trip point} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPT L=4 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=XP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VCM}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {amp1 tails total / 10, a little stronger} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 0 0 0 {name=MPI L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 30 0 1 {name=l5 lab=YP}
C {devices/lab_pin.sym} 350 -30 0 1 {name=l6 lab=XP}
C {devices/lab_pin.sym} 310 0 0 0 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 350 0 0 1 {name=l8 lab=VDD}
T {amp1 input / 10} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MPC L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 1 {name=l9 lab=VCM}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l10 lab=YP}
C {devices/lab_pin.sym} 640 0 0 0 {name=l11 lab=PCAS}
C {devices/lab_pin.sym} 680 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 0 0 0 {name=MNC L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 -30 0 1 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 1010 30 0 1 {name=l14 lab=YN}
C {devices/lab_pin.sym} 970 0 0 0 {name=l15 lab=NCAS}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 0 0 0 {name=MNI L=0.5 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l17 lab=YN}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l18 lab=XN}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l19 lab=VCM}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l20 lab=VSS}
T {amp1 input / 10} 1380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 0 0 0 {name=MNT L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l21 lab=XN}
C {devices/lab_pin.sym} 1670 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l23 lab=VCM}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l24 lab=VSS}
T {long: weaker than 1/10; VCM 35-105 mV above the amps output CM, room for the P cascode} 1710 40 0 0 0.2 0.2 {}
T {cascode bias, as in amp1} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MBNL L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=NCAS}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {amp1 chain load / 8} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 200 0 0 {name=MBND L=3.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 170 0 1 {name=l29 lab=NCAS}
C {devices/lab_pin.sym} 350 230 0 1 {name=l30 lab=BYN}
C {devices/lab_pin.sym} 310 200 0 0 {name=l31 lab=NCAS}
C {devices/lab_pin.sym} 350 200 0 1 {name=l32 lab=VSS}
T {replica of the amp1 diode, minimum W} 390 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 200 0 0 {name=MBNT L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 1 {name=l33 lab=BYN}
C {devices/lab_pin.sym} 680 230 0 1 {name=l34 lab=XN}
C {devices/lab_pin.sym} 640 200 0 0 {name=l35 lab=NCAS}
C {devices/lab_pin.sym} 680 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 200 0 0 {name=MBPL L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 170 0 1 {name=l37 lab=PCAS}
C {devices/lab_pin.sym} 1010 230 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 970 200 0 0 {name=l39 lab=VCM}
C {devices/lab_pin.sym} 1010 200 0 1 {name=l40 lab=VSS}
T {amp1 chain load / 2} 1050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 200 0 0 {name=MBPD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l41 lab=PCAS}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l42 lab=BYP}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l43 lab=PCAS}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 200 0 0 {name=MBPT L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 230 0 1 {name=l45 lab=BYP}
C {devices/lab_pin.sym} 1670 170 0 1 {name=l46 lab=XP}
C {devices/lab_pin.sym} 1630 200 0 0 {name=l47 lab=PCAS}
C {devices/lab_pin.sym} 1670 200 0 1 {name=l48 lab=VDD}
T {decoupling: separate MOS capacitors, inverted at ss_cold (VCM > Vth)} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MC0 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=VCM}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {about 0.85 pF each} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 400 0 0 {name=MC1 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 370 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 350 430 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 310 400 0 0 {name=l55 lab=VCM}
C {devices/lab_pin.sym} 350 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 400 0 0 {name=MC2 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 370 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 680 430 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 640 400 0 0 {name=l59 lab=VCM}
C {devices/lab_pin.sym} 680 400 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 400 0 0 {name=MC3 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 370 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1010 430 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 970 400 0 0 {name=l63 lab=VCM}
C {devices/lab_pin.sym} 1010 400 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 400 0 0 {name=MC4 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l67 lab=VCM}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 400 0 0 {name=MC5 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 370 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1670 430 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l71 lab=VCM}
C {devices/lab_pin.sym} 1670 400 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=MC6 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 20 580 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -20 550 0 0 {name=l75 lab=VCM}
C {devices/lab_pin.sym} 20 550 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 550 0 0 {name=MC7 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 520 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 350 580 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 310 550 0 0 {name=l79 lab=VCM}
C {devices/lab_pin.sym} 350 550 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 550 0 0 {name=MC8 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 520 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 680 580 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 640 550 0 0 {name=l83 lab=VCM}
C {devices/lab_pin.sym} 680 550 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 550 0 0 {name=MC9 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 520 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1010 580 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 970 550 0 0 {name=l87 lab=VCM}
C {devices/lab_pin.sym} 1010 550 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 550 0 0 {name=MC10 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1340 580 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l91 lab=VCM}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 550 0 0 {name=MC11 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 520 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1670 580 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1630 550 0 0 {name=l95 lab=VCM}
C {devices/lab_pin.sym} 1670 550 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MC12 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 20 730 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=l99 lab=VCM}
C {devices/lab_pin.sym} 20 700 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 700 0 0 {name=MC13 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 670 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 350 730 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 310 700 0 0 {name=l103 lab=VCM}
C {devices/lab_pin.sym} 350 700 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 700 0 0 {name=MC14 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 670 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 680 730 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 640 700 0 0 {name=l107 lab=VCM}
C {devices/lab_pin.sym} 680 700 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 990 700 0 0 {name=MC15 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1010 670 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1010 730 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 970 700 0 0 {name=l111 lab=VCM}
C {devices/lab_pin.sym} 1010 700 0 1 {name=l112 lab=VSS}
T {1.6 uA at tt; a clock's charge (about 0.1 pC) moves VCM < 10 mV} -400 -600 0 0 0.25 0.25 {}
T {start-up: the bias has two off states, VCM near VSS (XMBPL off, PCAS floats up to XP and cuts XMPC) and VCM near VDD (XMBNL off, NCAS falls to XN and cuts XMNC); each device below conducts only in one of them} 0 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 950 0 0 {name=MSUP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l113 lab=PCAS}
C {devices/lab_pin.sym} 20 980 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} -20 950 0 0 {name=l115 lab=VCM}
C {devices/lab_pin.sym} 20 950 0 1 {name=l116 lab=PCAS}
T {VCM low: pulls PCAS to VCM + |Vtp|, XMPC conducts. Running, PCAS is 0.11-0.22 V below VCM: off, 1 pA at tt, 1.1 nA at ff 125 C 1.62 V (|Vtp| 0.15 V there). Body at PCAS, own n-well: body at VDD took VCM to 0.6 V 17 us after the ramp at ss_cold, not 7. L = 1: L = 0.5 leaked 9 nA at ff 125 C} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MSUN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l118 lab=NCAS}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l119 lab=VCM}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l120 lab=VSS}
T {VCM high: pulls NCAS to VCM - Vtn, XMNC conducts. Running, NCAS is -0.01..+0.10 V from VCM with 0.75-1.2 V of body bias: off, 2 pA at tt, 50 pA at ff_hot. W = 4: back from VCM at VDD in 23 us at ss_cold (29 us at W = 0.42) alone, 8 us with XMSPN (vcmgen_preset)} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=MSPN L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l121 lab=VCM}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l122 lab=NCAS}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l123 lab=PCAS}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l124 lab=VCM}
T {VCM dragged high: XMBNL starves NCAS, XMSUN alone holds it at VCM - Vtn, too low to sink. PCAS is then far below VCM, so this pulls NCAS up to VCM. Running, PCAS is 0.11-0.22 V below VCM: 11 pA at tt, 7.8 nA at ff_hot against 164 nA in XMBNL, VCM moves 0.1 mV. Body at VCM, own n-well} 60 1290 0 0 0.2 0.2 {}
