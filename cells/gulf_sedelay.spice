* gulf_sedelay: sense-enable delay and driver
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).
.subckt gulf_sedelay SAE_S SAE VDD VSS

* replica bitline
* A copy of the cell's read stack discharges a load of read-port drains, so
* the slow edge follows the die's NMOS read current over corners and
* temperature instead of the mean of both device types.
* 1.5 um recharges RB to 90% 0.55 ns after SAE_S falls (tt, 27 C, 0.8 V),
* into 180 fF, SAE falls 1.3 ns after SAE_S (block deck)
XPRB RB SAE_S VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNRG RB SAE_S RX VSS sg13_lv_nmos w=0.6u l=0.15u
XNRD RX VDD VSS VSS sg13_lv_nmos w=0.6u l=0.15u
* 66 read-port diffusions set the decision where a '0' bitline is near
* 0.2 V at 0.8 V, 27 C, below the sense amplifier's input range at tt, ss
* and sf, so the '0' side no longer spreads with the cell's read current
* there (at ff it sits at the range's edge); both on
* RB, so the load has no leakage path
XNRL RB VSS RB VSS sg13_lv_nmos w=0.6u l=0.15u m=33

* taper into the driver
* skewed high, so it trips early in RB's slow fall
XP1 D1 RB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN1 D1 RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* NMOS wide for a sharp SAEN fall into 42 um of driver gate
XP2 SAEN D1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XN2 SAEN D1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2

* driver: about 180 fF, 16 sense amplifiers at 6 um of SAE gate each
* (about 145 fF) and 35 fF of wire; 0.21 ns from 10 to 90% at ss_cold, 0.8 V
XPD SAE SAEN VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4
XND SAE SAEN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends gulf_sedelay
