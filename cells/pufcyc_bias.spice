* Pufcyc constant-gm bias
.subckt pufcyc_bias VDD VSS EN VBP VBN
* enable inverter (no static current)
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* core, PMOS side: MP1 diode, MP2 4x; L = 1 um and 0.4 uA/sq as the op-amp's current
* sources, whose gm it holds over process and temperature
XMP1 VBPC VBPC VDD VDD sg13_lv_pmos w=7.5u l=1u
XMP2 VBN VBPC NR NR sg13_lv_pmos w=7.5u l=1u m=4
* Rb: rppd, 100 squares, about 26 kOhm: gm(MP1) = 2 (1 - 1/sqrt(4)) / Rb = 1/Rb (weak
* inversion: ln(4)/Rb), 3 uA a branch at tt; MP2's own well at its source
XRB VDD NR VSS rppd w=1u l=100u
* core, NMOS side: self-cascode mirrors (lower device L = 1 um, upper 4x wider
* at L = 0.5 um): a single NMOS here has V_A of about 2 V, and the branches'
* V_DS differ by 0.3 V
XMN2B VBN VBN X2 VSS sg13_lv_nmos w=4u l=0.5u
XMN2A X2 VBN VSSI VSS sg13_lv_nmos w=1u l=1u
XMN1B VBPC VBN X1 VSS sg13_lv_nmos w=4u l=0.5u
XMN1A X1 VBN VSSI VSS sg13_lv_nmos w=1u l=1u
* output branch: 4x the core (12 uA) into its own VBP diode, outside the core's loop:
* 1/gm about 5.3 kOhm, about 12 ns on the op-amp's 2.2 pF of gates, so Cgd kicks on VBP
* recover fast (on the core's diode: about 55 ns, and a 3 mV tail on the settling step)
XMNOB VBP VBN XO VSS sg13_lv_nmos w=4u l=0.5u m=4
XMNOA XO VBN VSSI VSS sg13_lv_nmos w=1u l=1u m=4
XMPO VBP VBP VDD VDD sg13_lv_pmos w=7.5u l=1u m=4
* foot switch, cuts the three branches in sleep: short L for low leakage, about 3 mV of
* drop at 18 uA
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
