* Pufcyc analog core
* not a leaf: benches .include it, signoff supplies the leaves
.subckt pufcyc_core VDD VSS EN CLK VIN VR0 VR1 VR2 SMP AMPA AMPB RST CMPEN QH QL
* 0 V ammeters: each block's supply and the ladder's reference currents (power-down shares, R6)
vi_bias VDD vdd_bias 0
vi_amp  VDD vdd_amp 0
vi_lad  VDD vdd_lad 0
vi_cmp  VDD vdd_cmp 0
vi_sw   VDD vdd_sw 0
vi_clk  VDD vdd_clk 0
vi_lr0  VR0 vr0_lad 0
vi_lr2  VR2 vr2_lad 0
xbias vdd_bias VSS EN VBP VBN pufcyc_bias
xamp  vdd_amp VSS EN VBP VR0 INN OUT pufcyc_opamp
xlad  vr0_lad vr2_lad VTL VTH EN vdd_lad VSS pufcyc_ladder
xcmph vdd_cmp VSS CCLK CIN VTH QH QHB EN pufcyc_cmpn
xcmpl vdd_cmp VSS CCLK CIN VTL QL QLB EN pufcyc_cmpp
xcaps A_TOP A_CS A_CF B_TOP B_CS B_CF VSS pufcyc_caps
xsw   vdd_sw VSS VIN OUT INN CIN VR0 VR1 VR2 A_TOP A_CS A_CF B_TOP B_CS B_CF
+ TA0 TAI AIN AIN_B ACO ACO_B AFO AFO_B AR0 AR1 AR1_B AR2_B TB0 TBI BCO BCO_B BFO BFO_B
+ BR0 BR1 BR1_B BR2_B RS MIN MIN_B MOU MOU_B pufcyc_switches
* wiring between the blocks, estimated for a core about 150 um across (the drawn cells bring
* their own from extraction)
CW_INN  INN   VSS 8f
CW_OUT  OUT   VSS 25f
CW_AT   A_TOP VSS 5f
CW_BT   B_TOP VSS 5f
CW_ACS  A_CS  VSS 5f
CW_ACF  A_CF  VSS 5f
CW_BCS  B_CS  VSS 5f
CW_BCF  B_CF  VSS 5f
CW_CIN  CIN   VSS 10f
CW_VBP  VBP   VSS 20f
CW_CCLK CCLK  VSS 15f
* clkgen registers the digits from QH and QL (design review R13)
xclk  vdd_clk VSS CLK EN SMP AMPA AMPB RST QH QL CMPEN
+ TA0 TAI AIN AIN_B ACO ACO_B AFO AFO_B AR0 AR1 AR1_B AR2_B TB0 TBI BCO BCO_B BFO BFO_B
+ BR0 BR1 BR1_B BR2_B RS MIN MIN_B MOU MOU_B CCLK pufcyc_clkgen
.ends pufcyc_core
