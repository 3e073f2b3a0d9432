* pufcyc_cmpn: NMOS-input StrongARM comparator with a NAND SR hold latch.
* Used for the upper threshold: INP = CIN (0.3-0.9 V), INN = VTH (0.675 V).
* CLK high: evaluate; CLK low: reset (XA, XB and the outputs SA, SB precharged
* to VDD). Q = 1 when INP > INN. During reset SA = SB = 1, which is the NAND
* latch's hold state, so Q and QB keep the last decision through reset (R8).
* No static current: the tail is off while CLK is low (power-down holds CLK low).

.subckt pufcyc_cmpn VDD VSS CLK INP INN Q QB
* tail switch: short for speed; 4 um sets the evaluate current
XMT  TL  CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
* input pair, drawn as two instances so each draws its own mismatch;
* L = 0.5 um: lower threshold than minimum length at 0.675 V common mode
* (R4) and WL = 1 um2 for about 6 mV offset sigma; W kept at 2 um for kick-back
XM1  XA  INP TL  VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM2  XB  INN TL  VSS sg13_lv_nmos w=2u l=0.5u ng=1
* kick-back cancellers: copies of the input devices as MOS capacitors with
* source and drain on CLK. Their channel (on in reset, where CLK = 0) vanishes
* at CLK rising and returns to each input the charge that M1/M2 draw when
* their channels form, tracking the input level and the corner
XK1  CLK INP CLK VSS sg13_lv_nmos w=2u l=0.5u ng=1
XK2  CLK INN CLK VSS sg13_lv_nmos w=2u l=0.5u ng=1
* cross-coupled NMOS of the regenerative latch, minimum length for speed
XM3  SA  SB  XA  VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM4  SB  SA  XB  VSS sg13_lv_nmos w=2u l=0.13u ng=1
* cross-coupled PMOS of the regenerative latch
XM5  SA  SB  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM6  SB  SA  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* precharge switches on outputs and inner nodes (no memory between decisions)
XM7  SA  CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM8  SB  CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM9  XA  CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 XB  CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* NAND SR latch: SA low (INP > INN) sets Q; SA = SB = 1 holds.
* Q = NAND(SA, QB); small gates, they load SA and SB equally
XM11 Q   SA  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM12 Q   QB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM13 Q   SA  N1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM14 N1  QB  VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* QB = NAND(SB, Q)
XM15 QB  SB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM16 QB  Q   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM17 QB  SB  N2  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM18 N2  Q   VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends pufcyc_cmpn
