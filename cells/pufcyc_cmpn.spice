* Pufcyc NMOS-input StrongARM comparator

.subckt pufcyc_cmpn VDD VSS CLK INP INN Q QB EN
* tail switch, off while CLK is low (no static current); weak on purpose (W/L = 0.5/3): a
* slow integration keeps the input-referred effect of kick-back small when CIN is driven
* through the mux (trip shift at 2 kOhm: 38 mV with 4/0.13, 12 mV with 4/2, 6 mV with
* 0.5/2, tt). Kick-back of cmpn alone on OUT at 0.9 V, ff at 1.32 V, -40 C: 7.0 mV with
* 0.5/2 and the 2 um pair, 5.7 mV with 0.5/3 and 1.5 um; 4.2 mV with cmpp's kick, which is
* of the other sign (cmp bench)
XMT  TL  CLK VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1
* input pair, drawn as two instances so each draws its own mismatch;
* L = 0.5 um: lower threshold than minimum length at 0.675 V common mode (R4);
* W = 1.5 um (WL 0.75 um2) for less gate charge kicked into CIN; its sigma against the
* 10 mV budget is taken by the cmp_offset bench
XM1  XA  INP TL  VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
XM2  XB  INN TL  VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
* cross-coupled NMOS of the regenerative latch, minimum length for speed
XM3  SA  SB  XA  VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM4  SB  SA  XB  VSS sg13_lv_nmos w=2u l=0.13u ng=1
* cross-coupled PMOS of the regenerative latch
XM5  SA  SB  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM6  SB  SA  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* precharge to VDD while CLK is low, outputs and inner nodes (no memory between decisions);
* weak (0.3/2) so the charge the input pair returns at reset is spread over
* nanoseconds: reset kick-back on OUT fell from 8.6 to 3.4 mV at ss_cold
XM7  SA  CLK VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XM8  SB  CLK VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XM9  XA  CLK VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XM10 XB  CLK VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
* NAND SR latch: SA low (INP > INN) sets Q; SA = SB = 1 (reset) holds the decision (R8).
* Small gates. The SA and SB devices sit at the VSS end of the NMOS stacks, so
* in reset both see source = drain = VSS whatever the stored state: equal
* loads on SA and SB, no memory of the last decision (with SA at the top
* the trip level moved by 6 mV towards the last decision)
* Q = NAND(SA, QB)
XM11 Q   SA  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM12 Q   QB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM13 Q   QB  N1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM14 N1  SA  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* QB = NAND(SB, Q, EN): EN low forces QB high and so Q low, a defined state in sleep (with
* SA = SB = 1 the latch was bistable there: QH and QL sat near mid-rail at the operating
* point). EN's NMOS at the VSS end, twice as wide, so the pull-down keeps its strength
XM15 QB  SB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM16 QB  Q   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM19 QB  EN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM17 QB  Q   N2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM18 N2  SB  N3  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM20 N3  EN  VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends pufcyc_cmpn
