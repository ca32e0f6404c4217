* first integrator: floating sampling, range and trim bank, DAC, common-mode refresh, reset
.subckt int1 VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ X1P X1N

* SAMPLING BANK, BOTH SIDES
xbank VDD VSS INP INN VCM RPP RPN P1 P1B P2A P2AB SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31 capbank1

* DAC CAPACITORS, CR1 = CS_A
* Top plate on the right-plate node, as in the bank.
xcrp0 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp1 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp2 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp3 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp4 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp5 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp6 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp7 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp8 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrp9 RPP CRLP sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn0 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn1 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn2 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn3 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn4 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn5 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn6 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn7 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn8 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcrn9 RPN CRLN sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86

* DAC SWITCHES
* D = 1 puts REFN on the P side, so a positive decision pulls s1 down.
* Two unit gates each: 7 ns with 0.5 pF at ss_cold mid-rail, 25 tau in a phase.
xdpp1 CRLP REFN DP DPB VDD VSS tg
xdpp2 CRLP REFN DP DPB VDD VSS tg
xdpn1 CRLN REFP DP DPB VDD VSS tg
xdpn2 CRLN REFP DP DPB VDD VSS tg
xdnp1 CRLP REFP DN DNB VDD VSS tg
xdnp2 CRLP REFP DN DNB VDD VSS tg
xdnn1 CRLN REFN DN DNB VDD VSS tg
xdnn2 CRLN REFN DN DNB VDD VSS tg
* P2A shorts the two left plates, so only differential charge moves and none returns to VCM.
xdsh1 CRLP CRLN P2A P2AB VDD VSS tg
xdsh2 CRLP CRLN P2A P2AB VDD VSS tg

* FLOATING SHORT AND TRANSFER
* tgd keeps its dummies on side B, so a second one turned round puts the same on RPP.
* With one gate the dummies took charge from RPN alone: -0.88 % FS of offset at ff_hot.
xshort RPP RPN P1E P1EB VDD VSS tgd
xshortr RPN RPP P1E P1EB VDD VSS tgd
* Two gates each keep the switch pole near 4 ns at ss_cold, well above the loop's crossover.
xtp1 RPP SUMP P2 P2B VDD VSS tgd
xtp2 RPP SUMP P2 P2B VDD VSS tgd
xtn1 RPN SUMN P2 P2B VDD VSS tgd
xtn2 RPN SUMN P2 P2B VDD VSS tgd

* FEEDBACK CAPACITORS, CF1 = 8 CS_A
xcfp0 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp1 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp2 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp3 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp4 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp5 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp6 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp7 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp8 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp9 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp10 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp11 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp12 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp13 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp14 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp15 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp16 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp17 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp18 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp19 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp20 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp21 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp22 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp23 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp24 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp25 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp26 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp27 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp28 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp29 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp30 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp31 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp32 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp33 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp34 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp35 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp36 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp37 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp38 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp39 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp40 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp41 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp42 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp43 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp44 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp45 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp46 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp47 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp48 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp49 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp50 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp51 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp52 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp53 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp54 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp55 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp56 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp57 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp58 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp59 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp60 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp61 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp62 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp63 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp64 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp65 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp66 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp67 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp68 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp69 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp70 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp71 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp72 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp73 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp74 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp75 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp76 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp77 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp78 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfp79 SUMP X1P sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn0 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn1 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn2 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn3 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn4 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn5 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn6 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn7 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn8 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn9 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn10 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn11 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn12 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn13 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn14 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn15 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn16 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn17 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn18 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn19 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn20 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn21 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn22 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn23 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn24 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn25 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn26 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn27 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn28 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn29 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn30 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn31 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn32 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn33 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn34 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn35 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn36 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn37 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn38 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn39 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn40 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn41 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn42 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn43 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn44 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn45 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn46 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn47 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn48 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn49 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn50 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn51 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn52 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn53 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn54 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn55 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn56 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn57 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn58 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn59 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn60 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn61 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn62 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn63 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn64 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn65 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn66 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn67 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn68 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn69 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn70 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn71 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn72 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn73 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn74 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn75 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn76 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn77 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn78 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcfn79 SUMN X1N sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86

* COMMON-MODE REFRESH
* Ccm meets only the amplifier gates (P1), never the floating right plates.
xcmp0 CMP VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcmp1 CMP VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcmn0 CMN VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcmn1 CMN VSS sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86
xcmvp CMP VCM P2 P2B VDD VSS tgd
xcmvn CMN VCM P2 P2B VDD VSS tgd
xcmsp CMP SUMP P1 P1B VDD VSS tgd
xcmsn CMN SUMN P1 P1B VDD VSS tgd

* RESET
* Single small gates: they act only through the ramp, and each adds charge injection otherwise.
xrfp SUMP X1P RST RSTB VDD VSS tgd
xrfn SUMN X1N RST RSTB VDD VSS tgd
xrsp SUMP VCM RST RSTB VDD VSS tgd
xrsn SUMN VCM RST RSTB VDD VSS tgd
xrrp RPP VCM RST RSTB VDD VSS tgd
xrrn RPN VCM RST RSTB VDD VSS tgd

* AMPLIFIER
* The INP half drives OUTN, so X1P is OUTN.
xamp VDD VSS SUMP SUMN X1N X1P X1N X1P amp1

.ends int1
