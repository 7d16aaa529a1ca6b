* gulf_sedelay: sense-enable delay and driver
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
.subckt gulf_sedelay SAE_S RREP SAE VDD VSS

* replica bitline
* Four copies of the cell's read stack on the replica read wordline discharge
* a load of read-port drains, so SAE follows the decoder and the die's NMOS
* read current over corners, supply and temperature. Four stacks, each its
* own instance, halve the replica's own mismatch against one cell's.
* The load sets SAE's rise where a '0' bitline has fallen to about 0.45 of
* VDD at tt, 85 C, so the '0' gap at sense time holds 50 mV for a slow cell
* at sf; both terminals on RB, so it has no leakage path
XPRB RB RREP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNRG0 RB RREP RX0 VSS sg13_lv_nmos w=0.6u l=0.15u
XNRD0 RX0 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.15u
XNRG1 RB RREP RX1 VSS sg13_lv_nmos w=0.6u l=0.15u
XNRD1 RX1 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.15u
XNRG2 RB RREP RX2 VSS sg13_lv_nmos w=0.6u l=0.15u
XNRD2 RX2 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.15u
XNRG3 RB RREP RX3 VSS sg13_lv_nmos w=0.6u l=0.15u
XNRD3 RX3 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.15u
XNRL RB VSS RB VSS sg13_lv_nmos w=0.6u l=0.15u m=56

* read gate G = RREP & SAE_S; its fall ends SAE, so it is fast
XPG1 GN RREP VDD VDD sg13_lv_pmos w=1u l=0.13u
XPG2 GN SAE_S VDD VDD sg13_lv_pmos w=1u l=0.13u
XNG1 GN RREP NG1 VSS sg13_lv_nmos w=1u l=0.13u
XNG2 NG1 SAE_S VSS VSS sg13_lv_nmos w=1u l=0.13u
XPG3 G GN VDD VDD sg13_lv_pmos w=2u l=0.13u
XNG3 G GN VSS VSS sg13_lv_nmos w=3u l=0.13u

* taper into the driver
* skewed high, so it trips early in RB's slow fall
XP1 D1 RB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN1 D1 RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* SAEN = !(D1 & G): SAE falls as soon as the replica wordline does, ahead
* of PRE_B, which waits for the replica NOR in gulf_ctrl
XP2A SAEN D1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XP2B SAEN G VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XN2A SAEN D1 N2 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XN2B N2 G VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* driver: about 360 fF, 16 sense amplifiers at 10 um of SAE gate each
* (about 235 fF, the latch's gating devices included) and 123 fF of wire
* (7.5 fF in each drawn column, 3 fF to the first); 0.22 ns from 10 to 90%
* at tt, 85 C, 0.8 V in the window slice on the drawn column, extracted
XPD SAE SAEN VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4
XND SAE SAEN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends gulf_sedelay
