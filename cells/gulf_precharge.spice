* gulf_precharge: read and write bitline pull-ups
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
.subckt gulf_precharge PRE_B RBL WBL WBLB VDD
* read bitline: 1 um brings 30 fF back within 1 mV of VDD in well under 15 ns at ss_cold
XPR RBL PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
* write bitlines: the same, they swing rail to rail after a write
XPW WBL PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPWB WBLB PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
* equaliser keeps the write pair level as precharge ends
XPE WBL PRE_B WBLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends gulf_precharge
