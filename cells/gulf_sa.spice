* gulf_sa: StrongARM sense amplifier and SR latch
.subckt gulf_sa INP INN SAE Q VDD VSS
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).

* reference input
* INN reaches the pair through 50 kOhm of rhigh onto a cmim equal to the
* RBL's capacitance (21 fF of drawn wire and 9.5 fF of cells). With the
* pair's and canceller's gates INI holds about 60 fF, so the time constant,
* 2 to 4.5 ns over the corners, is several decision times: the other 15
* amplifiers' kicks on the shared VREF barely reach INI while this one
* decides. 100 kOhm took the wake at ss_cold to 76 ns of its 80 ns limit.
* Both inputs carry the same devices and capacitance, so this amplifier's own
* kick is equal on both.
XRI INN INI VSS rhigh w=0.5u l=15.5u
XCN INI VSS cap_cmim w=4.4u l=4.4u

* input pair
* 3 x 0.5 um (1.5 um2) each, 4.5 mV of pair sigma; the gate charge it draws
* is taken back by the cancellers, so the area is set by offset alone
XMINP DP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u
XMINN DN INI TAIL VSS sg13_lv_nmos w=3u l=0.5u

* kick cancellers
* The tail fills each input channel from its gate, about 200 mV on a bare
* RBL. A copy of the input device with source and drain on KC empties its
* channel back into the same gate as KC rises with the tail, over the same
* range of input level and corner. Identical on both inputs.
XMKP KC INP KC VSS sg13_lv_nmos w=3u l=0.5u
XMKN KC INI KC VSS sg13_lv_nmos w=3u l=0.5u

* local SAE buffer
* The resets sit on SAE and the tail on SAED, two stages later, so the
* resets are off before the tail conducts.
* first stage skewed to trip early in SAE's rise
XMDP1 SAEB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMDN1 SAEB SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* tail driver, fast rise into 2 um of gate
XMDP2 SAED SAEB VDD VDD sg13_lv_pmos w=5u l=0.13u
XMDN2 SAED SAEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* canceller driver: 3 um rises KC in step with the tail's fall. A weaker one
* let RBL dip up to 85 mV before the decision, and SAED itself emptied the
* cancellers before the tail had turned on, a 200 mV bump.
XMCP KC SAEB VDD VDD sg13_lv_pmos w=3u l=0.13u
XMCN KC SAEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* tail: 2 / 0.3 um lets DP and DN fall slowly, so the pair integrates longer
* before the latch takes over; at 2 / 0.13 um the two worst of ten seeds
* sat 20 to 50% further out at 1.0 V
XMTAIL TAIL SAED VSS VSS sg13_lv_nmos w=2u l=0.3u

* cross-coupled latch
* NMOS 1.2 um2: at 0.6 um2, with a 4 um tail, they gave the largest share of
* the offset, since their mismatch reaches the input almost undivided at 0.8 V
XMLN1 OP ON DP VSS sg13_lv_nmos w=2u l=0.6u
XMLN2 ON OP DN VSS sg13_lv_nmos w=2u l=0.6u
* PMOS short for regeneration: VDD is below Vtn + |Vtp| at ss_cold
XMLP1 OP ON VDD VDD sg13_lv_pmos w=2u l=0.2u
XMLP2 ON OP VDD VDD sg13_lv_pmos w=2u l=0.2u

* reset of outputs and input drains while SAE low
* 1 um: a 0.5 um reset left OP and ON apart within a cycle at ss_cold
XMRO1 OP SAE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMRO2 ON SAE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMRD1 DP SAE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMRD2 DN SAE VDD VDD sg13_lv_pmos w=1u l=0.13u
* TAIL to VDD: every amplifier starts from the same tail level whatever its
* inputs, so the kick on VREF from the other 15 follows the one on RBL
XMRT TAIL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* output latch: each StrongARM output sets both latch nodes at once, OP
* falling pulls QI up and, through OPB, QBI down, and ON the reverse. A NAND
* latch was 0.5 ns slower at ss_cold, 0.8 V, because its second gate waits on
* the losing output, which hangs near VDD/2 when VDD < Vtn + |Vtp|.
* inverters near balanced: the losing output sags to 0.6 V at ss_cold and
* must still read high
XMOPP OPB OP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMOPN OPB OP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMONP ONB ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMONN ONB ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* set and reset drivers, each behind a device that conducts only while SAE
* is high, so the latch takes one decision a read and holds it once SAE falls
XMSETP QI OP SP VDD sg13_lv_pmos w=1u l=0.13u
XMSETG SP SAEB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMSETN QBI OPB SN VSS sg13_lv_nmos w=1u l=0.13u
XMSETH SN SAE VSS VSS sg13_lv_nmos w=2u l=0.13u
XMRSTP QBI ON RP VDD sg13_lv_pmos w=1u l=0.13u
XMRSTG RP SAEB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMRSTN QI ONB RN VSS sg13_lv_nmos w=1u l=0.13u
XMRSTH RN SAE VSS VSS sg13_lv_nmos w=2u l=0.13u
* keeper holds Q while SAE is low, weak so the drivers flip it
XMK1P QBI QI VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XMK1N QBI QI VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XMK2P QI QBI VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XMK2N QI QBI VSS VSS sg13_lv_nmos w=0.15u l=0.3u

* Q buffer into 20 fF
XMQP Q QBI VDD VDD sg13_lv_pmos w=3u l=0.13u
XMQN Q QBI VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends gulf_sa
