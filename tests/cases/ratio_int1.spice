* flat first integrator for the ratio bench's tests: drawn connectivity, few wires
.subckt int1 VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB
+ RST RSTB SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20
+ S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11
+ SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29
+ SB30 SB31 X1P X1N
X0 INP P1 a_100_2# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 INP P1B a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X2 a_100_1# P2 SUMP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X3 SUMP P2B a_100_1# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X4 SUMP P2B SUMP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X5 a_100_2# SX a_100_3# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X6 a_100_3# SXB a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X7 a_100_3# SXB VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X8 VCM SX a_100_3# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X9 a_100_2# S1 a_300_1# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X10 a_300_1# SB1 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X11 VCM S1 a_300_1# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X12 a_100_2# S2 a_300_2# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X13 a_300_2# SB2 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X14 VCM S2 a_300_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X15 a_100_2# S3 a_300_3# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X16 a_300_3# SB3 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X17 VCM S3 a_300_3# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X18 a_100_2# S4 a_300_4# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X19 a_300_4# SB4 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X20 VCM S4 a_300_4# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X21 a_100_2# S5 a_300_5# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X22 a_300_5# SB5 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X23 VCM S5 a_300_5# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X24 a_100_2# S6 a_300_6# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X25 a_300_6# SB6 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X26 VCM S6 a_300_6# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X27 a_100_2# S7 a_300_7# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X28 a_300_7# SB7 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X29 VCM S7 a_300_7# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X30 a_100_2# S8 a_300_8# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X31 a_300_8# SB8 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X32 VCM S8 a_300_8# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X33 a_100_2# S9 a_300_9# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X34 a_300_9# SB9 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X35 VCM S9 a_300_9# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X36 a_100_2# S10 a_300_10# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X37 a_300_10# SB10 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X38 VCM S10 a_300_10# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X39 a_100_2# S11 a_300_11# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X40 a_300_11# SB11 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X41 VCM S11 a_300_11# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X42 a_100_2# S12 a_300_12# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X43 a_300_12# SB12 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X44 VCM S12 a_300_12# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X45 a_100_2# S13 a_300_13# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X46 a_300_13# SB13 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X47 VCM S13 a_300_13# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X48 a_100_2# S14 a_300_14# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X49 a_300_14# SB14 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X50 VCM S14 a_300_14# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X51 a_100_2# S15 a_300_15# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X52 a_300_15# SB15 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X53 VCM S15 a_300_15# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X54 a_100_2# S16 a_300_16# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X55 a_300_16# SB16 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X56 VCM S16 a_300_16# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X57 a_100_2# S17 a_300_17# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X58 a_300_17# SB17 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X59 VCM S17 a_300_17# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X60 a_100_2# S18 a_300_18# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X61 a_300_18# SB18 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X62 VCM S18 a_300_18# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X63 a_100_2# S19 a_300_19# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X64 a_300_19# SB19 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X65 VCM S19 a_300_19# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X66 a_100_2# S20 a_300_20# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X67 a_300_20# SB20 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X68 VCM S20 a_300_20# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X69 a_100_2# S21 a_300_21# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X70 a_300_21# SB21 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X71 VCM S21 a_300_21# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X72 a_100_2# S22 a_300_22# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X73 a_300_22# SB22 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X74 VCM S22 a_300_22# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X75 a_100_2# S23 a_300_23# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X76 a_300_23# SB23 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X77 VCM S23 a_300_23# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X78 a_100_2# S24 a_300_24# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X79 a_300_24# SB24 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X80 VCM S24 a_300_24# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X81 a_100_2# S25 a_300_25# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X82 a_300_25# SB25 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X83 VCM S25 a_300_25# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X84 a_100_2# S26 a_300_26# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X85 a_300_26# SB26 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X86 VCM S26 a_300_26# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X87 a_100_2# S27 a_300_27# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X88 a_300_27# SB27 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X89 VCM S27 a_300_27# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X90 a_100_2# S28 a_300_28# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X91 a_300_28# SB28 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X92 VCM S28 a_300_28# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X93 a_100_2# S29 a_300_29# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X94 a_300_29# SB29 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X95 VCM S29 a_300_29# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X96 a_100_2# S30 a_300_30# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X97 a_300_30# SB30 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X98 VCM S30 a_300_30# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X99 a_100_2# S31 a_300_31# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X100 a_300_31# SB31 a_100_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X101 VCM S31 a_300_31# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X102 REFN DP a_100_4# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X103 REFP DN a_100_4# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X104 a_100_2# P2A a_200_2# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X105 SUMP P1 CMP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X106 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X107 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X108 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X109 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X110 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X111 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X112 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X113 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X114 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X115 a_100_1# a_100_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X116 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X117 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X118 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X119 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X120 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X121 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X122 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X123 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X124 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X125 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X126 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X127 a_100_1# a_100_3# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X128 a_100_1# a_300_1# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X129 a_100_1# a_300_2# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X130 a_100_1# a_300_3# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X131 a_100_1# a_300_4# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X132 a_100_1# a_300_5# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X133 a_100_1# a_300_6# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X134 a_100_1# a_300_7# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X135 a_100_1# a_300_8# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X136 a_100_1# a_300_9# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X137 a_100_1# a_300_10# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X138 a_100_1# a_300_11# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X139 a_100_1# a_300_12# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X140 a_100_1# a_300_13# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X141 a_100_1# a_300_14# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X142 a_100_1# a_300_15# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X143 a_100_1# a_300_16# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X144 a_100_1# a_300_17# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X145 a_100_1# a_300_18# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X146 a_100_1# a_300_19# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X147 a_100_1# a_300_20# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X148 a_100_1# a_300_21# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X149 a_100_1# a_300_22# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X150 a_100_1# a_300_23# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X151 a_100_1# a_300_24# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X152 a_100_1# a_300_25# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X153 a_100_1# a_300_26# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X154 a_100_1# a_300_27# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X155 a_100_1# a_300_28# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X156 a_100_1# a_300_29# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X157 a_100_1# a_300_30# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X158 a_100_1# a_300_31# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X159 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X160 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X161 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X162 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X163 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X164 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X165 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X166 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X167 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X168 a_100_4# a_100_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X169 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X170 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X171 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X172 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X173 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X174 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X175 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X176 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X177 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X178 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X179 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X180 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X181 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X182 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X183 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X184 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X185 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X186 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X187 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X188 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X189 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X190 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X191 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X192 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X193 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X194 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X195 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X196 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X197 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X198 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X199 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X200 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X201 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X202 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X203 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X204 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X205 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X206 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X207 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X208 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X209 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X210 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X211 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X212 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X213 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X214 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X215 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X216 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X217 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X218 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X219 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X220 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X221 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X222 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X223 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X224 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X225 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X226 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X227 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X228 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X229 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X230 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X231 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X232 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X233 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X234 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X235 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X236 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X237 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X238 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X239 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X240 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X241 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X242 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X243 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X244 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X245 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X246 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X247 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X248 SUMP X1P sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X249 INN P1 a_200_2# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X250 INN P1B a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X251 a_200_1# P2 SUMN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X252 SUMN P2B a_200_1# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X253 SUMN P2B SUMN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X254 a_200_2# SX a_200_3# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X255 a_200_3# SXB a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X256 a_200_3# SXB VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X257 VCM SX a_200_3# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X258 a_200_2# S1 a_400_1# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X259 a_400_1# SB1 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X260 VCM S1 a_400_1# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X261 a_200_2# S2 a_400_2# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X262 a_400_2# SB2 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X263 VCM S2 a_400_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X264 a_200_2# S3 a_400_3# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X265 a_400_3# SB3 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X266 VCM S3 a_400_3# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X267 a_200_2# S4 a_400_4# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X268 a_400_4# SB4 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X269 VCM S4 a_400_4# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X270 a_200_2# S5 a_400_5# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X271 a_400_5# SB5 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X272 VCM S5 a_400_5# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X273 a_200_2# S6 a_400_6# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X274 a_400_6# SB6 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X275 VCM S6 a_400_6# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X276 a_200_2# S7 a_400_7# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X277 a_400_7# SB7 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X278 VCM S7 a_400_7# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X279 a_200_2# S8 a_400_8# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X280 a_400_8# SB8 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X281 VCM S8 a_400_8# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X282 a_200_2# S9 a_400_9# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X283 a_400_9# SB9 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X284 VCM S9 a_400_9# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X285 a_200_2# S10 a_400_10# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X286 a_400_10# SB10 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X287 VCM S10 a_400_10# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X288 a_200_2# S11 a_400_11# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X289 a_400_11# SB11 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X290 VCM S11 a_400_11# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X291 a_200_2# S12 a_400_12# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X292 a_400_12# SB12 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X293 VCM S12 a_400_12# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X294 a_200_2# S13 a_400_13# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X295 a_400_13# SB13 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X296 VCM S13 a_400_13# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X297 a_200_2# S14 a_400_14# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X298 a_400_14# SB14 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X299 VCM S14 a_400_14# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X300 a_200_2# S15 a_400_15# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X301 a_400_15# SB15 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X302 VCM S15 a_400_15# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X303 a_200_2# S16 a_400_16# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X304 a_400_16# SB16 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X305 VCM S16 a_400_16# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X306 a_200_2# S17 a_400_17# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X307 a_400_17# SB17 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X308 VCM S17 a_400_17# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X309 a_200_2# S18 a_400_18# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X310 a_400_18# SB18 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X311 VCM S18 a_400_18# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X312 a_200_2# S19 a_400_19# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X313 a_400_19# SB19 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X314 VCM S19 a_400_19# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X315 a_200_2# S20 a_400_20# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X316 a_400_20# SB20 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X317 VCM S20 a_400_20# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X318 a_200_2# S21 a_400_21# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X319 a_400_21# SB21 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X320 VCM S21 a_400_21# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X321 a_200_2# S22 a_400_22# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X322 a_400_22# SB22 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X323 VCM S22 a_400_22# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X324 a_200_2# S23 a_400_23# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X325 a_400_23# SB23 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X326 VCM S23 a_400_23# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X327 a_200_2# S24 a_400_24# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X328 a_400_24# SB24 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X329 VCM S24 a_400_24# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X330 a_200_2# S25 a_400_25# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X331 a_400_25# SB25 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X332 VCM S25 a_400_25# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X333 a_200_2# S26 a_400_26# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X334 a_400_26# SB26 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X335 VCM S26 a_400_26# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X336 a_200_2# S27 a_400_27# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X337 a_400_27# SB27 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X338 VCM S27 a_400_27# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X339 a_200_2# S28 a_400_28# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X340 a_400_28# SB28 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X341 VCM S28 a_400_28# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X342 a_200_2# S29 a_400_29# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X343 a_400_29# SB29 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X344 VCM S29 a_400_29# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X345 a_200_2# S30 a_400_30# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X346 a_400_30# SB30 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X347 VCM S30 a_400_30# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X348 a_200_2# S31 a_400_31# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X349 a_400_31# SB31 a_200_2# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X350 VCM S31 a_400_31# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.35
X351 REFP DP a_200_4# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X352 REFN DN a_200_4# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X353 a_200_2# P2A a_100_2# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X354 SUMN P1 CMN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X355 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X356 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X357 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X358 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X359 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X360 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X361 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X362 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X363 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X364 a_200_1# a_200_2# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X365 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X366 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X367 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X368 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X369 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X370 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X371 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X372 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X373 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X374 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X375 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X376 a_200_1# a_200_3# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X377 a_200_1# a_400_1# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X378 a_200_1# a_400_2# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X379 a_200_1# a_400_3# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X380 a_200_1# a_400_4# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X381 a_200_1# a_400_5# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X382 a_200_1# a_400_6# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X383 a_200_1# a_400_7# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X384 a_200_1# a_400_8# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X385 a_200_1# a_400_9# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X386 a_200_1# a_400_10# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X387 a_200_1# a_400_11# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X388 a_200_1# a_400_12# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X389 a_200_1# a_400_13# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X390 a_200_1# a_400_14# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X391 a_200_1# a_400_15# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X392 a_200_1# a_400_16# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X393 a_200_1# a_400_17# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X394 a_200_1# a_400_18# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X395 a_200_1# a_400_19# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X396 a_200_1# a_400_20# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X397 a_200_1# a_400_21# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X398 a_200_1# a_400_22# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X399 a_200_1# a_400_23# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X400 a_200_1# a_400_24# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X401 a_200_1# a_400_25# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X402 a_200_1# a_400_26# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X403 a_200_1# a_400_27# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X404 a_200_1# a_400_28# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X405 a_200_1# a_400_29# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X406 a_200_1# a_400_30# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X407 a_200_1# a_400_31# sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X408 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X409 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X410 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X411 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X412 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X413 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X414 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X415 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X416 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X417 a_200_4# a_200_1# sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X418 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X419 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X420 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X421 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X422 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X423 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X424 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X425 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X426 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X427 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X428 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X429 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X430 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X431 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X432 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X433 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X434 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X435 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X436 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X437 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X438 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X439 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X440 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X441 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X442 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X443 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X444 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X445 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X446 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X447 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X448 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X449 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X450 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X451 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X452 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X453 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X454 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X455 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X456 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X457 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X458 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X459 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X460 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X461 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X462 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X463 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X464 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X465 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X466 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X467 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X468 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X469 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X470 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X471 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X472 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X473 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X474 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X475 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X476 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X477 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X478 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X479 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X480 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X481 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X482 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X483 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X484 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X485 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X486 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X487 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X488 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X489 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X490 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X491 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X492 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X493 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X494 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X495 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X496 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X497 SUMN X1N sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
X498 a_100_1# P1E a_200_1# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X499 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.86 w=4.86
C0 a_100_1# a_100_2# 1.0f
C1 a_200_1# a_200_2# 1.0f
C2 a_100_1# a_200_2# 0.5f
C3 a_100_1# VSS 10f
C4 a_100_1# a_300_3# 0.2f
C5 a_200_1# a_400_3# 0.2f
C6 a_200_1# a_200_3# 0.4f
C7 SUMP X1P 2f
C8 a_100_1# S5 0.3f
C9 a_100_4# a_100_1# 0.6f
C10 a_100_2# SUMP 0.7f
C99 a_300_31# VSS 0.1f $ **FLOATING
.ends
