* IBADS top: second-order switched-capacitor delta-sigma modulator
.subckt ibads VDD VSS INP INN REFP REFN CLK RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BS

* BIAS AND RESET
xvcm VDD VSS VCM vcmgen
xpor VDD VSS RST RSTB por

* CLOCK PHASES
xclk VDD VSS CLK P1 P1B P1E P1EB P1D P1DB P2A P2AB P2 P2B clockgen

* RANGE AND TRIM DECODE
xdec VDD VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31 trimdec

* LOOP FILTER
xint1 VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ SX SXB S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ X1P X1N int1
xint2 VDD VSS X1P X1N REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB
+ X2P X2N int2

* QUANTIZER AND FEEDBACK SELECT
xcmp VDD VSS X2P X2N P1 CMPP CMPN comparator
* The comparator's outputs are active low: OUTP falls when x2 is positive.
xlat VDD VSS CMPP CMPN RSTB BS DB srlatch
xref VDD VSS P1D BS DP DPB DN DNB refsel

* WIRE LOAD ESTIMATES
xwire VSS P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB VCM ibads_wires
.ends ibads

* Top-level routes from clockgen, refsel and vcmgen to both integrators, outside the drawn
* cells; the clockgen bench loads the generator with them too.
.subckt ibads_wires VSS P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB VCM
cwp1 P1 VSS 40f
cwp1b P1B VSS 40f
cwp1e P1E VSS 30f
cwp1eb P1EB VSS 30f
cwp2a P2A VSS 40f
cwp2ab P2AB VSS 40f
cwp2 P2 VSS 30f
cwp2b P2B VSS 30f
cwdp DP VSS 20f
cwdpb DPB VSS 20f
cwdn DN VSS 20f
cwdnb DNB VSS 20f
cwvcm VCM VSS 50f
.ends ibads_wires
