v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -2000 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -1000 -1980 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -1000 -1960 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -1000 -1940 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -1000 -1920 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -1000 -1900 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=B}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=EN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 0 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} 140 30 0 1 {name=l6 lab=A}
C {devices/lab_pin.sym} 100 0 0 1 {name=l7 lab=ENB}
C {devices/lab_pin.sym} 140 0 0 1 {name=l8 lab=VDD}
T {unit switch, repeated in parallel above; pfet 2x for its mobility, L = 0.35 its lvt minimum} -40 60 0 0 0.2 0.2 {}
T {lvt: standard devices are near off at mid-rail at ss_cold (about 240 kohm)} -40 80 0 0 0.2 0.2 {}
