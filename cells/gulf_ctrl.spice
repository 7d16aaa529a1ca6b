* gulf_ctrl: input flops, wordline pulse and interlocks
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
.subckt gulf_ctrl CLK EN WE A0 A1 A2 A3 WREP RREP EN_L WE_L A_L0 A_L1 A_L2 A_L3 PRE_B WLEN WEN SAE_S REF_EN CKB CKI VDD VSS

* clock buffers: 21 flops x 0.9u a phase (~28 fF), the 16 data flops
* beside the columns among them, plus 15 fF of wire; large, since clock-to-Q
* starts the wordline path
XPCB CKB CLK VDD VDD sg13_lv_pmos w=8u l=0.13u
XNCB CKB CLK VSS VSS sg13_lv_nmos w=4u l=0.13u
XPCI CKI CKB VDD VDD sg13_lv_pmos w=8u l=0.13u
XNCI CKI CKB VSS VSS sg13_lv_nmos w=4u l=0.13u
CWCKB CKB VSS 15f
CWCKI CKI VSS 15f

* input flops, captured at CLK rise
XFEN EN CKB CKI EN_L ENM VDD VSS gulf_dff
XFWE WE CKB CKI WE_L WEM VDD VSS gulf_dff
XFA0 A0 CKB CKI A_L0 AM0 VDD VSS gulf_dff
XFA1 A1 CKB CKI A_L1 AM1 VDD VSS gulf_dff
XFA2 A2 CKB CKI A_L2 AM2 VDD VSS gulf_dff
XFA3 A3 CKB CKI A_L3 AM3 VDD VSS gulf_dff

* access clock GCK = CLK & EN, EN taken from the EN flop's master, which is
* closed while CLK is high: no race with EN_L, no runt when EN falls at a CLK rise
XPG1 GP1 CKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPG2 GCK ENM GP1 VDD sg13_lv_pmos w=1.2u l=0.13u
XNG1 GCK CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNG2 GCK ENM VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* access start T4, four stages after GCK
* The predecode lines must settle before WLEN rises: a write followed by a
* read of the same row would otherwise glitch the write wordline.
XT1 GCK T1 VDD VSS gulf_ctrl_inv
XT2 T1 T2 VDD VSS gulf_ctrl_inv
XT3 T2 T3 VDD VSS gulf_ctrl_inv
XT4 T3 T4 VDD VSS gulf_ctrl_inv

* pulse timer: seven l = 1u stages, ~0.75 ns each at tt; TC falls at the
* pulse end and rises again after CLK falls
XP0 GCK P0 VDD VSS gulf_ctrl_inv
XP1 P0 P1 VDD VSS gulf_ctrl_slow
XP2 P1 P2 VDD VSS gulf_ctrl_slow
XP3 P2 P3 VDD VSS gulf_ctrl_slow
XP4 P3 P4 VDD VSS gulf_ctrl_slow
XP5 P4 P5 VDD VSS gulf_ctrl_slow
XP6 P5 P6 VDD VSS gulf_ctrl_slow
XP7 P6 P7 VDD VSS gulf_ctrl_slow
XPC P7 TC VDD VSS gulf_ctrl_inv
XTCB TC TCB VDD VSS gulf_ctrl_inv

* WLEN = T4 & TC; drives one 4.5u gate in gulf_rowdec
XPW1 WLN TC VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPW2 WLN T4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNW1 WLN TC NW1 VSS sg13_lv_nmos w=1.2u l=0.13u
XNW2 NW1 T4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPWO WLEN WLN VDD VDD sg13_lv_pmos w=3u l=0.13u
XNWO WLEN WLN VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* replica wordline sense: NOR of both replicas, tripped low (~0.3 V at
* 0.8 V), so RPL1 rises only once every real wordline is nearly down
XPR1 RPN RREP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPR2 RPL1 WREP RPN VDD sg13_lv_pmos w=0.3u l=0.13u
XNR1 RPL1 WREP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNR2 RPL1 RREP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR2 RPL1 RPL2 VDD VSS gulf_ctrl_inv
XR3 RPL2 RPL3 VDD VSS gulf_ctrl_inv

* ALIVE = TC | a replica high; ALIVE_LATE two stages later
XPA1 ALIVE TCB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPA2 ALIVE RPL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA1 ALIVE TCB NA1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNA2 NA1 RPL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPL1 ALATE TCB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPL2 ALATE RPL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNL1 ALATE TCB NL1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNL2 NL1 RPL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WEN = WE_L & T4 & ALIVE: ends after the wordline is low
XPE1 WENN ALIVE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPE2 WENN T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPE3 WENN WE_L VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNE1 WENN ALIVE NE1 VSS sg13_lv_nmos w=0.9u l=0.13u
XNE2 NE1 T4 NE2 VSS sg13_lv_nmos w=0.9u l=0.13u
XNE3 NE2 WE_L VSS VSS sg13_lv_nmos w=0.9u l=0.13u
* driver: 32 write-driver gates of 1u (~50 fF) plus 8 fF of wire
XPEO WEN WENN VDD VDD sg13_lv_pmos w=3u l=0.13u
XNEO WEN WENN VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* PRE_B = T2 & ALATE: precharge off for the access, back after WEN ends
XPP1 BUSYN ALATE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPP2 BUSYN T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNP1 BUSYN ALATE NP1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNP2 NP1 T2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* driver: 16 precharge blocks of 3.3u PMOS gate (~75 fF) plus 8 fF of wire
XPPO PRE_B BUSYN VDD VDD sg13_lv_pmos w=4u l=0.13u
XNPO PRE_B BUSYN VSS VSS sg13_lv_nmos w=2u l=0.13u

* SAE_S = !WE_L & T4 & ALATE; its fall resets the SAs with the precharge
XWB WE_L WEB VDD VSS gulf_ctrl_inv
XPS1 SASN ALATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPS2 SASN T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPS3 SASN WEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNS1 SASN ALATE NS1 VSS sg13_lv_nmos w=0.45u l=0.13u
XNS2 NS1 T4 NS2 VSS sg13_lv_nmos w=0.45u l=0.13u
XNS3 NS2 WEB VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* drives gulf_sedelay's replica stack gate and pull-up (~3 fF); a fast fall
* recharges the replica node, which ends SAE
XPSO SAE_S SASN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNSO SAE_S SASN VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* REF_EN = EN | busy, with no clock in the path
* The string follows the EN pin and stays on until a started access ends.
XENB EN ENB VDD VSS gulf_ctrl_inv
XPR REF_EN BUSYN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPRE REF_EN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNR REF_EN BUSYN NR1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNRE NR1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends gulf_ctrl

* static master-slave flop, transmission gates, clocked keepers; MN is the
* master's inverted output, held while CLK is high. gulf_ctrl holds the EN,
* WE and address flops; the 16 data flops sit beside the columns
.subckt gulf_dff D CKB CKI Q MN VDD VSS
* master, open while CLK is low; the input pin drives it
XTN1 D CKB M1 VSS sg13_lv_nmos w=0.15u l=0.13u
XTP1 D CKI M1 VDD sg13_lv_pmos w=0.15u l=0.13u
XPM MN M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNM MN M1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* master keeper, on while CLK is high
XPK1 KP1 MN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPK2 M1 CKB KP1 VDD sg13_lv_pmos w=0.3u l=0.13u
XNK2 M1 CKI KN1 VSS sg13_lv_nmos w=0.15u l=0.13u
XNK1 KN1 MN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* slave, open while CLK is high; twice minimum for clock-to-Q
XTN2 MN CKI S1 VSS sg13_lv_nmos w=0.3u l=0.13u
XTP2 MN CKB S1 VDD sg13_lv_pmos w=0.3u l=0.13u
* output: ~12 fF of decoder gates or a write driver; larger slows S1
XPS Q S1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNS Q S1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
* slave keeper, on while CLK is low
XPK3 KP2 Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPK4 S1 CKI KP2 VDD sg13_lv_pmos w=0.3u l=0.13u
XNK4 S1 CKB KN2 VSS sg13_lv_nmos w=0.15u l=0.13u
XNK3 KN2 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gulf_dff

* minimum inverter, logic only
.subckt gulf_ctrl_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gulf_ctrl_inv

* delay stage: long channel for a large delay per device
.subckt gulf_ctrl_slow A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=1u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=1u
.ends gulf_ctrl_slow
