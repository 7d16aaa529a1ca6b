* gulf_rowdec: 4:16 decoder, separate write and read wordline drivers
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
* Mode and address predecode while WLEN is low; WLEN enters only the last
* gate of each row, after A_L and WE_L have settled: no wordline glitches.
.subckt gulf_rowdec A_L0 A_L1 A_L2 A_L3 WE_L WLEN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WREP RREP VDD VSS

* address and mode complements
XIA0 A_L0 AB0 VDD VSS gulf_rowdec_inv
XIA1 A_L1 AB1 VDD VSS gulf_rowdec_inv
XIA2 A_L2 AB2 VDD VSS gulf_rowdec_inv
XIA3 A_L3 AB3 VDD VSS gulf_rowdec_inv
XIWE WE_L WEB VDD VSS gulf_rowdec_inv

* mode and low pair, 3:8; each line to four row gates
XNPW0 WE_L AB1 AB0 PWN0 VDD VSS gulf_rowdec_nand3
XIPW0 PWN0 PW0 VDD VSS gulf_rowdec_predrv
XNPW1 WE_L AB1 A_L0 PWN1 VDD VSS gulf_rowdec_nand3
XIPW1 PWN1 PW1 VDD VSS gulf_rowdec_predrv
XNPW2 WE_L A_L1 AB0 PWN2 VDD VSS gulf_rowdec_nand3
XIPW2 PWN2 PW2 VDD VSS gulf_rowdec_predrv
XNPW3 WE_L A_L1 A_L0 PWN3 VDD VSS gulf_rowdec_nand3
XIPW3 PWN3 PW3 VDD VSS gulf_rowdec_predrv
XNPR0 WEB AB1 AB0 PRN0 VDD VSS gulf_rowdec_nand3
XIPR0 PRN0 PR0 VDD VSS gulf_rowdec_predrv
XNPR1 WEB AB1 A_L0 PRN1 VDD VSS gulf_rowdec_nand3
XIPR1 PRN1 PR1 VDD VSS gulf_rowdec_predrv
XNPR2 WEB A_L1 AB0 PRN2 VDD VSS gulf_rowdec_nand3
XIPR2 PRN2 PR2 VDD VSS gulf_rowdec_predrv
XNPR3 WEB A_L1 A_L0 PRN3 VDD VSS gulf_rowdec_nand3
XIPR3 PRN3 PR3 VDD VSS gulf_rowdec_predrv
* high pair, 2:4; each line to eight row gates
XNPH0 AB3 AB2 PHN0 VDD VSS gulf_rowdec_nand2
XIPH0 PHN0 PH0 VDD VSS gulf_rowdec_predrv8
XNPH1 AB3 A_L2 PHN1 VDD VSS gulf_rowdec_nand2
XIPH1 PHN1 PH1 VDD VSS gulf_rowdec_predrv8
XNPH2 A_L3 AB2 PHN2 VDD VSS gulf_rowdec_nand2
XIPH2 PHN2 PH2 VDD VSS gulf_rowdec_predrv8
XNPH3 A_L3 A_L2 PHN3 VDD VSS gulf_rowdec_nand2
XIPH3 PHN3 PH3 VDD VSS gulf_rowdec_predrv8

* enable buffers, on the critical path; each line to 16 row gates of 2.1u
* (~45 fF) plus 5 fF wire; WLB four times WLEN's load
XPWB WLB WLEN VDD VDD sg13_lv_pmos w=3u l=0.13u
XNWB WLB WLEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPWW WLW WLB VDD VDD sg13_lv_pmos w=8u l=0.13u
XNWW WLW WLB VSS VSS sg13_lv_nmos w=4u l=0.13u
XPWR WLR WLB VDD VDD sg13_lv_pmos w=8u l=0.13u
XNWR WLR WLB VSS VSS sg13_lv_nmos w=4u l=0.13u
* stand for the predecode and enable wires along 16 rows
CWPW0 PW0 VSS 3f
CWPW1 PW1 VSS 3f
CWPW2 PW2 VSS 3f
CWPW3 PW3 VSS 3f
CWPR0 PR0 VSS 3f
CWPR1 PR1 VSS 3f
CWPR2 PR2 VSS 3f
CWPR3 PR3 VSS 3f
CWPH0 PH0 VSS 5f
CWPH1 PH1 VSS 5f
CWPH2 PH2 VSS 5f
CWPH3 PH3 VSS 5f
CWLW WLW VSS 5f
CWLR WLR VSS 5f

* row i = 4 k + j: write and read wordline drivers
XWW0 WLW PW0 PH0 WWL0 VDD VSS gulf_rowdec_driver
XRW0 WLR PR0 PH0 RWL0 VDD VSS gulf_rowdec_driver
XWW1 WLW PW1 PH0 WWL1 VDD VSS gulf_rowdec_driver
XRW1 WLR PR1 PH0 RWL1 VDD VSS gulf_rowdec_driver
XWW2 WLW PW2 PH0 WWL2 VDD VSS gulf_rowdec_driver
XRW2 WLR PR2 PH0 RWL2 VDD VSS gulf_rowdec_driver
XWW3 WLW PW3 PH0 WWL3 VDD VSS gulf_rowdec_driver
XRW3 WLR PR3 PH0 RWL3 VDD VSS gulf_rowdec_driver
XWW4 WLW PW0 PH1 WWL4 VDD VSS gulf_rowdec_driver
XRW4 WLR PR0 PH1 RWL4 VDD VSS gulf_rowdec_driver
XWW5 WLW PW1 PH1 WWL5 VDD VSS gulf_rowdec_driver
XRW5 WLR PR1 PH1 RWL5 VDD VSS gulf_rowdec_driver
XWW6 WLW PW2 PH1 WWL6 VDD VSS gulf_rowdec_driver
XRW6 WLR PR2 PH1 RWL6 VDD VSS gulf_rowdec_driver
XWW7 WLW PW3 PH1 WWL7 VDD VSS gulf_rowdec_driver
XRW7 WLR PR3 PH1 RWL7 VDD VSS gulf_rowdec_driver
XWW8 WLW PW0 PH2 WWL8 VDD VSS gulf_rowdec_driver
XRW8 WLR PR0 PH2 RWL8 VDD VSS gulf_rowdec_driver
XWW9 WLW PW1 PH2 WWL9 VDD VSS gulf_rowdec_driver
XRW9 WLR PR1 PH2 RWL9 VDD VSS gulf_rowdec_driver
XWW10 WLW PW2 PH2 WWL10 VDD VSS gulf_rowdec_driver
XRW10 WLR PR2 PH2 RWL10 VDD VSS gulf_rowdec_driver
XWW11 WLW PW3 PH2 WWL11 VDD VSS gulf_rowdec_driver
XRW11 WLR PR3 PH2 RWL11 VDD VSS gulf_rowdec_driver
XWW12 WLW PW0 PH3 WWL12 VDD VSS gulf_rowdec_driver
XRW12 WLR PR0 PH3 RWL12 VDD VSS gulf_rowdec_driver
XWW13 WLW PW1 PH3 WWL13 VDD VSS gulf_rowdec_driver
XRW13 WLR PR1 PH3 RWL13 VDD VSS gulf_rowdec_driver
XWW14 WLW PW2 PH3 WWL14 VDD VSS gulf_rowdec_driver
XRW14 WLR PR2 PH3 RWL14 VDD VSS gulf_rowdec_driver
XWW15 WLW PW3 PH3 WWL15 VDD VSS gulf_rowdec_driver
XRW15 WLR PR3 PH3 RWL15 VDD VSS gulf_rowdec_driver

* replica wordlines, row drivers always selected, one loaded like a write
* wordline (32 access gates, half with a side low) and one like a read
* wordline (16 read gates, channel on, the largest load). The wire is a real
* wordline's: 16 drawn columns' extracted wordline wire (3.3 fF a column on a
* write wordline, 4.6 fF on a read one, coupling counted whole) and 3 fF from
* the driver to the first column, less what the replica's own loads add
* (gulf_sedelay's replica stack and read gate, about 4 fF, on RREP);
* gulf_ctrl ends WEN and the access once both have fallen
XREPW WLW VDD VDD WREP VDD VSS gulf_rowdec_driver
XRWL VSS WREP VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=16
XRWH VDD WREP VDD VSS sg13_lv_nmos w=0.3u l=0.13u m=16
CWREPW WREP VSS 56f
XREPR WLR VDD VDD RREP VDD VSS gulf_rowdec_driver
XRRD VSS RREP VSS VSS sg13_lv_nmos w=0.6u l=0.15u m=16
CWREPR RREP VSS 73f
.ends gulf_rowdec

* complement: four to eight predecode gates (~6 fF)
.subckt gulf_rowdec_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends gulf_rowdec_inv

* predecode NANDs drive a line buffer (~5 fF); stack width times the inverter's
.subckt gulf_rowdec_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XNA Y A NX VSS sg13_lv_nmos w=0.6u l=0.13u
XNB NX B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends gulf_rowdec_nand2

.subckt gulf_rowdec_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XNA Y A NX1 VSS sg13_lv_nmos w=0.9u l=0.13u
XNB NX1 B NX2 VSS sg13_lv_nmos w=0.9u l=0.13u
XNC NX2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends gulf_rowdec_nand3

* predecode line: four row gates of 2.1u (~12 fF) plus wire
.subckt gulf_rowdec_predrv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends gulf_rowdec_predrv

* predecode line: eight row gates of 2.1u (~25 fF) plus wire
.subckt gulf_rowdec_predrv8 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends gulf_rowdec_predrv8

* row gate and wordline driver; EN is the enable, next to the output
.subckt gulf_rowdec_driver EN PL PH WL VDD VSS
XPE WLN EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPL WLN PL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPH WLN PH VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* stack of three, 1.5u each: the driver's 5.2u gate (~8 fF)
XNE WLN EN NX1 VSS sg13_lv_nmos w=1.5u l=0.13u
XNL NX1 PL NX2 VSS sg13_lv_nmos w=1.5u l=0.13u
XNH NX2 PH VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* wordline: 16 cells (~15 to 25 fF) plus 56 to 77 fF of wire; 90% 3.7 ns after CLK at
* ss_cold, 0.8 V, on the extracted columns
XPD WL WLN VDD VDD sg13_lv_pmos w=4u l=0.13u
XND WL WLN VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends gulf_rowdec_driver
