* gulf_sedelay: sense-enable delay, slow rise and fast fall
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
.subckt gulf_sedelay SAE_S SAE VDD VSS
* three l = 1u stages: ~2.4 ns at tt, 1.2x at ss_cold, 0.7x at ff_hot; they
* slow less than the decoder at ss_cold and more at ff_hot, so the margin
* after the read wordline holds at both ends
XPL1 DL1 SAE_S VDD VDD sg13_lv_pmos w=0.3u l=1u
XNL1 DL1 SAE_S VSS VSS sg13_lv_nmos w=0.15u l=1u
XPL2 DL2 DL1 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNL2 DL2 DL1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPL3 DL3 DL2 VDD VDD sg13_lv_pmos w=0.3u l=1u
XNL3 DL3 DL2 VSS VSS sg13_lv_nmos w=0.15u l=1u
* sharpens the slow edge
XPS DLY DL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNS DLY DL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* SAE_S & delayed SAE_S: SAE falls with SAE_S, through one gate
* SAE_S's pull-up 2x: the fall of SAE is the SA reset
XPA SAEN SAE_S VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB SAEN DLY VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNB SAEN DLY NX VSS sg13_lv_nmos w=0.8u l=0.13u
XNA NX SAE_S VSS VSS sg13_lv_nmos w=0.8u l=0.13u
* driver: 16 sense amplifiers (~50 fF) plus 8 fF wire; NMOS wide for the reset
XPD SAE SAEN VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XND SAE SAEN VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends gulf_sedelay
