* gulf_bitcell: 8T cell, write port plus decoupled single-ended read port
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
.subckt gulf_bitcell WWL RWL WBL WBLB RBL VDD VSS
* pull-ups weakest, l above minimum: 8.6 uA at sf_cold, 0.8 V, so the write wins
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.18u
* pull-downs equal to the access devices: no read current flows through them
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* write access: 16 uA at sf_cold, 0.8 V, about twice the pull-up
XPG1 Q WWL WBL VSS sg13_lv_nmos w=0.3u l=0.13u
XPG2 QB WWL WBLB VSS sg13_lv_nmos w=0.3u l=0.13u
* read stack: 0.6 x 0.15 = 0.09 um2 each, 4.6x minimum area, for a read-current sigma under 7%
XRPD RX QB VSS VSS sg13_lv_nmos w=0.6u l=0.15u
XRPG RBL RWL RX VSS sg13_lv_nmos w=0.6u l=0.15u
.ends gulf_bitcell
