* Pufcyc PMOS-input StrongARM comparator

.subckt pufcyc_cmpp VDD VSS CLK INP INN Q QB EN
* clock inverter for the tail and the reset switches
XMI1 CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMI2 CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* tail switch, on while CLKB is low (evaluate; off in reset: no static current); weak on
* purpose (1/2) so the slow integration keeps the input-referred effect of kick-back small
XMT  TL  CLKB VDD VDD sg13_lv_pmos w=1u l=2u ng=1
* input pair, two instances for separate mismatch draws; L = 0.5 um; W = 1 um (WL
* 0.5 um2): its gate charge, returned into CIN at reset, was the largest kick-back on OUT at
* 0.3 V (cmpp alone, ff at 1.32 V, -40 C: 8.1 mV with 2 um, 4.3 mV with 1 um); its sigma
* against the 10 mV budget is taken by the cmp_offset bench
XM1  XA  INP TL  VDD sg13_lv_pmos w=1u l=0.5u ng=1
XM2  XB  INN TL  VDD sg13_lv_pmos w=1u l=0.5u ng=1
* cross-coupled PMOS of the regenerative latch (in the input stack)
XM3  SA  SB  XA  VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM4  SB  SA  XB  VDD sg13_lv_pmos w=2u l=0.13u ng=1
* cross-coupled NMOS of the regenerative latch
XM5  SA  SB  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM6  SB  SA  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* reset switches on outputs and inner nodes (no memory between decisions);
* weak (0.3/4) so the charge returned at reset is spread (kick-back on OUT
* 6.3 mV with 0.5/0.13, 4.7 mV with 0.3/4 at ff_hot)
XM7  SA  CLKB VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
XM8  SB  CLKB VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
XM9  XA  CLKB VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
XM10 XB  CLKB VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
* NOR SR latch: INP > INN makes SB rise, which sets Q; SA = SB = 0 holds.
* Q = NOR(SA, QB)
XM11 N1  SA  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM12 Q   QB  N1  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM13 Q   SA  VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM14 Q   QB  VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* QB = NOR(SB, Q), with EN low forcing QB high (and so Q low): a defined state in sleep.
* XM19 pulls QB up, XM20 cuts the pull-downs (twice as wide, they keep their strength)
XM15 N2  SB  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM16 QB  Q   N2  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM19 QB  EN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM17 QB  SB  N3  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM18 QB  Q   N3  VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM20 N3  EN  VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends pufcyc_cmpp
