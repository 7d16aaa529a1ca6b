* gulf_ref: trimmed read reference
.subckt gulf_ref REF_EN TRIM0 TRIM1 TRIM2 VREF VDD VSS
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).

* enable
XMENP ENB REF_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMENN ENB REF_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* head switch: 4 um keeps its on-resistance near 1% of the string at ss_cold
XMHEAD TOP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u
* VREF to VSS when off, the PMOS pass cannot hold a level near ground
XMOFF VREF ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* String of 27 equal units, 1.16 kOhm each, and a half unit at the top
* (32 kOhm, about 25 uA at 0.8 V tt, 34 uA at 1.0 V ff_hot). Tap k sits
* 20 + k units above VSS; with the head switch (about 0.9 unit at tt)
* r(k) = (20 + k)/28.4, 0.70 to 0.95, a step of 3.5% of VDD. Equal units so the ratio holds over corners.
* unit: 1 um wide, 4.18 um long, 260 Ohm/sq plus two 35 Ohm heads; the
* shorter of two cuts, for a wake within 80 ns at ss_cold
XRU7 TOP T7 VSS rppd w=1u l=1.98u b=0 ps=0.18u
XRT7 T7 T6 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRT6 T6 T5 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRT5 T5 T4 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRT4 T4 T3 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRT3 T3 T2 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRT2 T2 T1 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRT1 T1 T0 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB1 T0 B1 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB2 B1 B2 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB3 B2 B3 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB4 B3 B4 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB5 B4 B5 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB6 B5 B6 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB7 B6 B7 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB8 B7 B8 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB9 B8 B9 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB10 B9 B10 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB11 B10 B11 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB12 B11 B12 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB13 B12 B13 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB14 B13 B14 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB15 B14 B15 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB16 B15 B16 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB17 B16 B17 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB18 B17 B18 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB19 B18 B19 VSS rppd w=1u l=4.18u b=0 ps=0.18u
XRB20 B19 VSS VSS rppd w=1u l=4.18u b=0 ps=0.18u

* trim bit complements
XMI0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* 3:8 decode, NAND3 low selects; it drives a pass gate, so it stays small
* code 0
XMD0P0 SEL0 TB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD0P1 SEL0 TB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD0P2 SEL0 TB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD0N0 SEL0 TB2 D0A VSS sg13_lv_nmos w=0.45u l=0.13u
XMD0N1 D0A TB1 D0B VSS sg13_lv_nmos w=0.45u l=0.13u
XMD0N2 D0B TB0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* code 1
XMD1P0 SEL1 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD1P1 SEL1 TB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD1P2 SEL1 TB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD1N0 SEL1 TB2 D1A VSS sg13_lv_nmos w=0.45u l=0.13u
XMD1N1 D1A TB1 D1B VSS sg13_lv_nmos w=0.45u l=0.13u
XMD1N2 D1B TRIM0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* code 2
XMD2P0 SEL2 TB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD2P1 SEL2 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD2P2 SEL2 TB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD2N0 SEL2 TB2 D2A VSS sg13_lv_nmos w=0.45u l=0.13u
XMD2N1 D2A TRIM1 D2B VSS sg13_lv_nmos w=0.45u l=0.13u
XMD2N2 D2B TB0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* code 3
XMD3P0 SEL3 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD3P1 SEL3 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD3P2 SEL3 TB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD3N0 SEL3 TB2 D3A VSS sg13_lv_nmos w=0.45u l=0.13u
XMD3N1 D3A TRIM1 D3B VSS sg13_lv_nmos w=0.45u l=0.13u
XMD3N2 D3B TRIM0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* code 4
XMD4P0 SEL4 TB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD4P1 SEL4 TB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD4P2 SEL4 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD4N0 SEL4 TRIM2 D4A VSS sg13_lv_nmos w=0.45u l=0.13u
XMD4N1 D4A TB1 D4B VSS sg13_lv_nmos w=0.45u l=0.13u
XMD4N2 D4B TB0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* code 5
XMD5P0 SEL5 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD5P1 SEL5 TB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD5P2 SEL5 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD5N0 SEL5 TRIM2 D5A VSS sg13_lv_nmos w=0.45u l=0.13u
XMD5N1 D5A TB1 D5B VSS sg13_lv_nmos w=0.45u l=0.13u
XMD5N2 D5B TRIM0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* code 6
XMD6P0 SEL6 TB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD6P1 SEL6 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD6P2 SEL6 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD6N0 SEL6 TRIM2 D6A VSS sg13_lv_nmos w=0.45u l=0.13u
XMD6N1 D6A TRIM1 D6B VSS sg13_lv_nmos w=0.45u l=0.13u
XMD6N2 D6B TB0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* code 7
XMD7P0 SEL7 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD7P1 SEL7 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD7P2 SEL7 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMD7N0 SEL7 TRIM2 D7A VSS sg13_lv_nmos w=0.45u l=0.13u
XMD7N1 D7A TRIM1 D7B VSS sg13_lv_nmos w=0.45u l=0.13u
XMD7N2 D7B TRIM0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u

* PMOS tap pass, one level: at ss_cold the pass, not the string, sets the
* wake into 16 sample caps; 6 um brings it from 75 to 62 ns
XMP0 VREF SEL0 T0 VDD sg13_lv_pmos w=6u l=0.13u
XMP1 VREF SEL1 T1 VDD sg13_lv_pmos w=6u l=0.13u
XMP2 VREF SEL2 T2 VDD sg13_lv_pmos w=6u l=0.13u
XMP3 VREF SEL3 T3 VDD sg13_lv_pmos w=6u l=0.13u
XMP4 VREF SEL4 T4 VDD sg13_lv_pmos w=6u l=0.13u
XMP5 VREF SEL5 T5 VDD sg13_lv_pmos w=6u l=0.13u
XMP6 VREF SEL6 T6 VDD sg13_lv_pmos w=6u l=0.13u
XMP7 VREF SEL7 T7 VDD sg13_lv_pmos w=6u l=0.13u

* hold cap: 50 fF; the 16 SA sample caps (340 fF) hold VREF as well
XCREF VREF VSS cap_cmim w=5.8u l=5.8u
.ends gulf_ref
