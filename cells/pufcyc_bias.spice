* pufcyc_bias: constant-gm (beta-multiplier) reference for the residue amplifier.
* PMOS core: MP1 (diode, 1x) and MP2 (4x) share VBP; Rb in MP2's source sets
* gm(MP1) = 2 (1 - 1/sqrt(4)) / Rb = 1/Rb, so every PMOS mirrored from VBP at
* the same L and current density (the op-amp's tail and input pair) keeps a
* constant gm over process and temperature. Nominal 6 uA a branch.
* EN low: the foot switch MF cuts both core branches, MS1 the start-up branch;
* VBP is parked at VDD and VBN at VSS, so every mirrored source is off.
.subckt pufcyc_bias VDD VSS EN VBP VBN
* enable inverter (no static current)
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* core, PMOS side: L = 1 um like the op-amp's current sources; 1 uA/sq at 6 uA
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=6u l=1u
XMP2 N2 VBP NR NR sg13_lv_pmos w=6u l=1u m=4
* Rb: rppd, about 15 kOhm (gm(MP1) = 1/Rb); own well of MP2 at its source
XRB VDD NR VSS rppd w=1u l=57u
* core, NMOS side: self-cascode mirrors (lower device L = 1 um, upper 4x wider
* at L = 0.5 um) so that the 0.3 V difference in V_DS between the branches
* moves the current by well under 1 % (a single NMOS here has V_A of about 2 V)
XMN2B VBN VBN X2 VSS sg13_lv_nmos w=8u l=0.5u
XMN2A X2 VBN VSSI VSS sg13_lv_nmos w=2u l=1u
XMN1B VBP VBN X1 VSS sg13_lv_nmos w=8u l=0.5u
XMN1A X1 VBN VSSI VSS sg13_lv_nmos w=2u l=1u
* foot switch (sleep device of both core branches): short L for low leakage,
* wide enough to drop under 5 mV at 12 uA
XMF VSSI EN VSS VSS sg13_lv_nmos w=2u l=0.13u
* start-up: MS1 (weak, long) pulls NST high while enabled; once VBN is up, MS2
* pulls it low; while NST is high, MS3 pulls VBP down and starts the loop
XMS1 NST ENB VDD VDD sg13_lv_pmos w=0.3u l=8u
XMS2 NST VBN VSS VSS sg13_lv_nmos w=1u l=0.5u
XMS3 VBP NST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS4 NST ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* power-down parking of the outputs
XMPU VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPD VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends pufcyc_bias
