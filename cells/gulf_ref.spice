* gulf_ref: trimmed read reference
.subckt gulf_ref REF_EN TRIM0 TRIM1 TRIM2 VREF VDD VSS
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).

* enable
XMENP ENB REF_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMENN ENB REF_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* head switch: the one device that sees VDD across it in standby, so it
* sets the block's 0.4 nA at tt, 27 C; 8 um is about 1% of the string
XMHEAD H ENB VDD VDD sg13_lv_pmos w=8u l=0.13u
* VREF to VSS while off
XMOFF VREF ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* String of equal rppd units, 1.5 kOhm each (1 x 5.5 um, 260 Ohm/sq and two
* 35 Ohm heads). Code k leaves 8 - k units above the tap and 12 + k below, so
* 20 units (30 kOhm, under 40 uA at 1.0 V ff_hot) carry the current at every
* code, and r(k) = (12 + k)/20, 0.60 to 0.95 of VDD in steps of 5%. At the
* trim condition the '0' bitline at SAE lies below the span and the '1'
* bitline above its top, so every code the amplifier can decide passes and
* the midpoint sits near 0.75 of VDD. The tap impedance is 1.4 to 7.2 kOhm
* without the switches. Every code has one switch at each rail, so no switch
* works near mid-rail. The head and code switches add a few percent of the
* string in series whatever the code, so the steps stay equal but come out
* short: 3% at 0.8 V and 2% at 1.0 V (tt, 27 C).

* above the tap
XRT1 VREF U7 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRU6 U7 U6 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRU5 U6 U5 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRU4 U5 U4 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRU3 U4 U3 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRU2 U3 U2 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRU1 U2 U1 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRU0 U1 U0 VSS rppd w=1u l=5.5u b=0 ps=0.18u

* below the tap
XRB1 VREF B1 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB2 B1 B2 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB3 B2 B3 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB4 B3 B4 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB5 B4 B5 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB6 B5 B6 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB7 B6 B7 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB8 B7 B8 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB9 B8 B9 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB10 B9 B10 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB11 B10 B11 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRB12 B11 L0 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRL1 L0 L1 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRL2 L1 L2 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRL3 L2 L3 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRL4 L3 L4 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRL5 L4 L5 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRL6 L5 L6 VSS rppd w=1u l=5.5u b=0 ps=0.18u
XRL7 L6 L7 VSS rppd w=1u l=5.5u b=0 ps=0.18u

* trim bit complements
XMI0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* 3:8 decode, SELB low and SEL high for the code; the code is static, so
* the gates are small
XD0 TB2 TB1 TB0 SELB0 SEL0 VDD VSS gulf_ref_dec
XD1 TB2 TB1 TRIM0 SELB1 SEL1 VDD VSS gulf_ref_dec
XD2 TB2 TRIM1 TB0 SELB2 SEL2 VDD VSS gulf_ref_dec
XD3 TB2 TRIM1 TRIM0 SELB3 SEL3 VDD VSS gulf_ref_dec
XD4 TRIM2 TB1 TB0 SELB4 SEL4 VDD VSS gulf_ref_dec
XD5 TRIM2 TB1 TRIM0 SELB5 SEL5 VDD VSS gulf_ref_dec
XD6 TRIM2 TRIM1 TB0 SELB6 SEL6 VDD VSS gulf_ref_dec
XD7 TRIM2 TRIM1 TRIM0 SELB7 SEL7 VDD VSS gulf_ref_dec

* code switches at VDD, behind the head switch: 8 um, about 1% of the string at ss_cold
XMU0 U0 SELB0 H VDD sg13_lv_pmos w=8u l=0.13u
XMU1 U1 SELB1 H VDD sg13_lv_pmos w=8u l=0.13u
XMU2 U2 SELB2 H VDD sg13_lv_pmos w=8u l=0.13u
XMU3 U3 SELB3 H VDD sg13_lv_pmos w=8u l=0.13u
XMU4 U4 SELB4 H VDD sg13_lv_pmos w=8u l=0.13u
XMU5 U5 SELB5 H VDD sg13_lv_pmos w=8u l=0.13u
XMU6 U6 SELB6 H VDD sg13_lv_pmos w=8u l=0.13u
XMU7 U7 SELB7 H VDD sg13_lv_pmos w=8u l=0.13u

* code switches at VSS: 6 um matches the two PMOS above in resistance
XML0 L0 SEL0 VSS VSS sg13_lv_nmos w=6u l=0.13u
XML1 L1 SEL1 VSS VSS sg13_lv_nmos w=6u l=0.13u
XML2 L2 SEL2 VSS VSS sg13_lv_nmos w=6u l=0.13u
XML3 L3 SEL3 VSS VSS sg13_lv_nmos w=6u l=0.13u
XML4 L4 SEL4 VSS VSS sg13_lv_nmos w=6u l=0.13u
XML5 L5 SEL5 VSS VSS sg13_lv_nmos w=6u l=0.13u
XML6 L6 SEL6 VSS VSS sg13_lv_nmos w=6u l=0.13u
XML7 L7 SEL7 VSS VSS sg13_lv_nmos w=6u l=0.13u

* hold cap: about 50 fF; the sense amplifiers' own VREF caps are sized with
* it so that VREF carries the RBL's capacitance for each of them
XCREF VREF VSS cap_cmim w=5.8u l=5.8u
.ends gulf_ref

* NAND3 and inverter of one decoded code
.subckt gulf_ref_dec A B C SELB SEL VDD VSS
XPA SELB A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPB SELB B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPC SELB C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA SELB A NA VSS sg13_lv_nmos w=0.45u l=0.13u
XNB NA B NB VSS sg13_lv_nmos w=0.45u l=0.13u
XNC NB C VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XPI SEL SELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNI SEL SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gulf_ref_dec
