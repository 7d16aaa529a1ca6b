* gulf_wdrv: column write driver
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
.subckt gulf_wdrv D WEN WBL WBLB VDD VSS
* data inverter, minimum: it drives two gates
XPDI DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNDI DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* WBL low for D = 0: two 1 um devices in series, about 1.7 times the drive of
* the 0.3 um cell access, so the bitline stays near VSS while the access
* pulls the cell past its flip point within the wordline pulse at sf_cold
XNB1 WBL WEN NB VSS sg13_lv_nmos w=1u l=0.13u
XNB2 NB DB VSS VSS sg13_lv_nmos w=1u l=0.13u

* WBLB low for D = 1, the mirror of the above
XNBB1 WBLB WEN NBB VSS sg13_lv_nmos w=1u l=0.13u
XNBB2 NBB D VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends gulf_wdrv
