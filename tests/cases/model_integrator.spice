* a small integrator for the netlist reader: one side written as a flat extraction would be,
* the other with transmission gates
.subckt int1 VDD VSS INP INN REFP REFN VCM P1 P2 DP X1P X1N
X1 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
X2 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
X3 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
X4 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
X5 RP a_1# sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
X6 RP a_2# sky130_fd_pr__cap_mim_m3_1
+ w=4.86 l=4.86
X7 RP a_2# sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
X8 RP a_3# sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X9 a_1# P1 INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X10 a_2# DP REFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X11 a_3# P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X12 RP P2 SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X13 CM VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
X14 CM P1 SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
X16 yn SUMP xn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
C1 SUMP X1P 10f
C2 SUMP SUMN 5f
C3 SUMP VSS 20f
C4 RP a_1# 1.5f
C5 RP VSS 30f
C6 X1P VSS 0.1p
xcfn0 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn1 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn2 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn3 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcsn RN LN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn0 RN CRN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn1 RN CRN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xtrn RN TN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsin INN LN P1 P1B VDD VSS tg
xdpn CRN REFP DP DPB VDD VSS tg
xhold TN VCM P2 P2B VDD VSS tg
xtn RN SUMN P2 P2B VDD VSS tgd
xcmn CMN VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcmsn CMN SUMN P1 P1B VDD VSS tgd
xamp VDD VSS SUMP SUMN X1N X1P X1N X1P amp1
cwn SUMN VSS 20f
cwr RN VSS 30f
cfn SUMN X1N 10f
crn RN LN 1.5f
cwo X1N VSS 0.1p
.ends int1
