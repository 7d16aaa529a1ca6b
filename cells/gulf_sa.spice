* gulf_sa: StrongARM sense amplifier and SR latch
.subckt gulf_sa INP INN SAE Q VDD VSS
* Junction areas are the sg13_lv subcircuit's own estimate (as = 0).

* VREF sample: INN is copied onto a local cmim of the RBL's own capacitance
* while SAE is low, and the PMOS opens early in SAE's rise (at about
* SAE = VREF - |Vtp|), before the tail conducts. From then on both inputs
* are floating nodes of equal capacitance behind identical devices, so the
* StrongARM's kick moves them alike, and the shared VREF is untouched during
* the decision (it only tops the sample cap up after SAE falls). A
* half-width dummy on INP matches the switch's overlap and channel charge.
XMSMP INS SAE INN VDD sg13_lv_pmos w=0.3u l=0.13u
XMDMY INP SAE INP VDD sg13_lv_pmos w=0.15u l=0.13u
* local sample cap, 3.7 x 3.7 um (about 21 fF): equals the column's RBL less
* this SA; in situ 3.1 um gave -20 mV and 3.9 um +5 mV of offset at tt, 85 C
XCS INS VSS cap_cmim w=3.7u l=3.7u

* input pair: 3 x 0.5 um (1.5 um2) each, a pair sigma of 4.5 mV; l long to
* keep the overlap share of the kick low
XMINP DP INP TAIL VSS sg13_lv_nmos w=3u l=0.5u
XMINN DN INS TAIL VSS sg13_lv_nmos w=3u l=0.5u

* kick cancellers
* The tail's fall draws about 2 fC into each input gate.
* An NMOS with its gate on the input and source and drain on a delayed SAE
* gives the same kind of charge back as its channel empties, and tracks the
* input device over corners. Identical on both inputs.
XMKP SAED INP SAED VSS sg13_lv_nmos w=1u l=0.5u
XMKN SAED INS SAED VSS sg13_lv_nmos w=1u l=0.5u
* delayed SAE, times the cancellers to the tail's fall
XMDP1 SAEB SAE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMDN1 SAEB SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMDP2 SAED SAEB VDD VDD sg13_lv_pmos w=3u l=0.13u
XMDN2 SAED SAEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* tail, sized with the pair at ss_cold
XMTAIL TAIL SAE VSS VSS sg13_lv_nmos w=4u l=0.13u

* cross-coupled latch: 0.6 and 0.3 um2, its mismatch was half the offset at
* minimum size because it regenerates slowly at 0.8 V
XMLN1 OP ON DP VSS sg13_lv_nmos w=1.5u l=0.4u
XMLN2 ON OP DN VSS sg13_lv_nmos w=1.5u l=0.4u
XMLP1 OP ON VDD VDD sg13_lv_pmos w=0.75u l=0.4u
XMLP2 ON OP VDD VDD sg13_lv_pmos w=0.75u l=0.4u

* reset of outputs and input drains while SAE low
XMRO1 OP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRO2 ON SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRD1 DP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRD2 DN SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* output latch: each StrongARM output sets both latch nodes at once, OP
* falling pulls QI up and, through OPB, QBI down, and ON the reverse. A NAND
* latch was 0.5 ns slower at ss_cold, 0.8 V, because its second gate waits on
* the losing output, which hangs near VDD/2 when VDD < Vtn + |Vtp|.
* inverters skewed high so they trip early on a falling OP or ON
XMOPP OPB OP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMOPN OPB OP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMONP ONB ON VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMONN ONB ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* set and reset drivers
XMSETP QI OP VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSETN QBI OPB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRSTP QBI ON VDD VDD sg13_lv_pmos w=1u l=0.13u
XMRSTN QI ONB VSS VSS sg13_lv_nmos w=1u l=0.13u
* keeper holds Q while SAE is low, weak so the drivers flip it
XMK1P QBI QI VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XMK1N QBI QI VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XMK2P QI QBI VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XMK2N QI QBI VSS VSS sg13_lv_nmos w=0.15u l=0.3u

* Q buffer into 20 fF
XMQP Q QBI VDD VDD sg13_lv_pmos w=3u l=0.13u
XMQN Q QBI VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends gulf_sa
