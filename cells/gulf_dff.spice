* gulf_dff: input flop
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
* Static master-slave flop, transmission gates, clocked keepers; MN is the
* master's inverted output, held while CLK is high. gulf_ctrl holds the EN,
* WE and address flops, and one data flop sits beside each column.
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
