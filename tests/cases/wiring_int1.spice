* Hand-written stand-in for the extracted int1: the switches by which layout/wiring.py finds
* the plates, one Cf unit a side, and wiring capacitors with round values. rp1, rn1 are the
* right plates (P2 from SUMP, SUMN); cp1, cn1 the DAC plates (DP from REFN, REFP).
.subckt int1_flat VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP
+ DPB DN DNB RST RSTB X1P X1N
X0 rp1 P2 SUMP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 SUMN P2 rn1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 cp1 DP REFN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 REFP DP cn1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 rp1 P1E rn1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X6 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
C0 SUMP VSS 10f
C1 SUMP X1P 20f
C2 SUMP SUMN 3f
C3 SUMN VSS 12f
C4 X1N SUMN 25f
C5 X1P VSS 30f
C6 X1P X1N 2f
C7 X1N VSS 40f
C8 rp1 VSS 50f
C9 rp1 rn1 4f
C10 rn1 VSS 60f
C11 cp1 VSS 7f
C12 cn1 VSS 9f
C13 P2 rp1 5f
C14 P2 SUMP 1f
C15 P2 VSS 100f
C16 P2B VSS 0.1p
C17 P1 VSS 2f
C18 P1B VSS 1.5e-15
C19 P1E REFP 0.5f
C20 P1EB VSS 3f
C21 P2A VSS 4f
C22 P2AB VSS 4f
C23 DP VSS 6f
C24 DPB VSS 6f
C25 DN VSS 8f
C26 DNB VSS 8f
C27 REFN VSS 1f
C28 VSS VSS 9f
.ends
