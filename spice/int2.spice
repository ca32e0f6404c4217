* second integrator
.subckt int2 VDD VSS X1P X1N REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ X2P X2N

* SAMPLING, CS2 = CF2 / 5
xcsp0 L2P RP2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcsp1 L2P RP2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcsp2 L2P RP2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcsp3 L2P RP2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcsn0 L2N RP2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcsn1 L2N RP2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcsn2 L2N RP2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcsn3 L2N RP2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
* One unit gate: about 14 kohm at ss_cold mid-rail with 0.2 pF, 3 ns against a 180 ns phase.
xsip X1P L2P P1 P1B VDD VSS tg
xsin X1N L2N P1 P1B VDD VSS tg
* P2A shorts the left plates of a pair: no common-mode charge returns to VCM.
xssh L2P L2N P2A P2AB VDD VSS tg

* DAC, CR2 = CF2 / 20
xcrp0 CR2LP RP2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn0 CR2LN RP2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xdpp CR2LP REFN DP DPB VDD VSS tg
xdpn CR2LN REFP DP DPB VDD VSS tg
xdnp CR2LP REFP DN DNB VDD VSS tg
xdnn CR2LN REFN DN DNB VDD VSS tg
xdsh CR2LP CR2LN P2A P2AB VDD VSS tg

* FLOATING SHORT AND TRANSFER
* turned-round pair: the dummies' charge lands on both sides alike
xshort RP2P RP2N P1E P1EB VDD VSS tgd
xshortr RP2N RP2P P1E P1EB VDD VSS tgd
xtp RP2P SUM2P P2 P2B VDD VSS tgd
xtn RP2N SUM2N P2 P2B VDD VSS tgd

* FEEDBACK CAPACITORS, CF2 = 1.0 PF
xcfp0 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp1 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp2 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp3 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp4 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp5 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp6 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp7 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp8 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp9 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp10 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp11 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp12 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp13 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp14 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp15 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp16 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp17 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp18 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp19 SUM2P X2P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn0 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn1 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn2 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn3 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn4 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn5 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn6 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn7 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn8 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn9 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn10 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn11 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn12 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn13 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn14 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn15 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn16 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn17 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn18 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn19 SUM2N X2N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86

* COMMON-MODE REFRESH
xcmp0 CM2P VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcmn0 CM2N VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcmvp CM2P VCM P2 P2B VDD VSS tgd
xcmvn CM2N VCM P2 P2B VDD VSS tgd
xcmsp CM2P SUM2P P1 P1B VDD VSS tgd
xcmsn CM2N SUM2N P1 P1B VDD VSS tgd

* RESET
* Single small gates: they act only through the ramp, and each adds charge injection otherwise.
xrfp SUM2P X2P RST RSTB VDD VSS tgd
xrfn SUM2N X2N RST RSTB VDD VSS tgd
xrsp SUM2P VCM RST RSTB VDD VSS tgd
xrsn SUM2N VCM RST RSTB VDD VSS tgd
xrrp RP2P VCM RST RSTB VDD VSS tgd
xrrn RP2N VCM RST RSTB VDD VSS tgd

* AMPLIFIER
xamp VDD VSS SUM2P SUM2N X2N X2P X2N X2P amp2

* WIRE LOAD ESTIMATES
cwsp SUM2P VSS 20f
cwsn SUM2N VSS 20f
cwrp RP2P VSS 20f
cwrn RP2N VSS 20f
cwlp L2P VSS 15f
cwln L2N VSS 15f
cwop X2P VSS 20f
cwon X2N VSS 20f
.ends int2
