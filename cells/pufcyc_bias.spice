* Pufcyc constant-gm bias
.subckt pufcyc_bias VDD VSS EN VBP VBN
* enable inverter (no static current)
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* Every mirror of the op-amp's current is drawn in common centroid; the sizes hold the op-amp
* current's mismatch sigma near 2.5 % at ss_cold (budget 3 %; 1 x 1 um NMOS gave 15 %,
* doc/failures.md F35) with VBP ready within 1 % in about 0.2 us (fast-wake budget 0.25 us).
* core, PMOS side: MP1 diode, MP2 16 units: K = 16 puts about 0.13 V across Rb at ss_cold
* (80 mV with K = 4), which divides every offset in the loop; L = 1.33 um, W/L as before
XMP1 VBPC VBPC VDD VDD sg13_lv_pmos w=10u l=1.33u
XMP2 VBN VBPC NR NR sg13_lv_pmos w=10u l=1.33u m=16
* Rb: rppd, 110 squares, about 29 kOhm: 2.4 uA a branch at tt; MP2's wells at their source
XRB VDD NR VSS rppd w=1u l=110u
* core, NMOS side: self-cascode (lower 1 x 5 um, upper 4 x 0.5 um, one gate): the long lower
* device runs in strong inversion (gm/Id about 8 against about 30 at 1 x 1 um), so its
* threshold mismatch moves the loop a quarter as much; L = 5 um, not longer, for speed: at
* L = 7 um VBP was ready only after 0.2-0.24 us, at L = 20 um after 1.4 us. ng = 2: every
* device in two equal fingers (0.5 / 5 um lower, 2 / 0.5 um upper), so that the layout's
* common-centroid row holds two of each of XMN1 and XMN2 and four of XMNO
XMN2B VBN VBN X2 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMN2A X2 VBN VSSI VSS sg13_lv_nmos w=1u l=5u ng=2
XMN1B VBPC VBN X1 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMN1A X1 VBN VSSI VSS sg13_lv_nmos w=1u l=5u ng=2
* output branch: two core units (about 5 uA at tt) into its own VBP diode, outside the core's
* loop: its 1/gm is about 10 ns on the op-amp's gates, so Cgd kicks on VBP recover fast (on
* the core's diode: about 55 ns, and a 3 mV tail on the settling step). Two units, not four,
* keep the bias within 30 uA at ff_hot and VBN's load light
XMNOB VBP VBN XO VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XMNOA XO VBN VSSI VSS sg13_lv_nmos w=1u l=5u ng=2 m=2
* VBP diode, four 6 / 1 um units (M5 and M7 are 12.5 / 1 um units): op-amp about 80 uA at
* ss_cold, 175 uA at ff_hot. Low-power mode (a later port LP) will widen this diode fourfold,
* 12 more units through a PMOS switch at their source, so that the core and the NMOS mirrors
* keep their currents and their sigma, and the op-amp runs at a quarter
XMPO VBP VBP VDD VDD sg13_lv_pmos w=6u l=1u m=4
* foot switch, cuts the three branches in sleep: short L for low leakage, about 3 mV of
* drop at 20 uA
XMF VSSI EN VSS VSS sg13_lv_nmos w=4u l=0.13u
* start-up: MS1 (weak, long: 0.3 uA) pulls NST high while enabled; once VBN is up, MS2
* pulls it low; while NST is high, MS3 pulls VBPC down and starts the loop; MS4 holds NST
* low in sleep
XMS1 NST ENB VDD VDD sg13_lv_pmos w=0.15u l=20u
XMS2 NST VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMS3 VBPC NST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS4 NST ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* sleep: VBP and VBPC to VDD, VBN to VSS (every mirrored source off)
XMPU VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPC VBPC EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPD VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends pufcyc_bias
