* pufcyc_opamp: residue amplifier, PMOS-input two-stage Miller op-amp.
.subckt pufcyc_opamp VDD VSS EN VBP INP INN OUT
* enable inverter
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* EN low: VBP to VDD (M5, M7, M10 off), OUT and INN to VSS
XMPU VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMDO OUT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDI INN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* first stage
XM5 TAIL VBP VDD VDD sg13_lv_pmos w=6u l=1u m=5
XM1 N1 INN TAIL TAIL sg13_lv_pmos w=10u l=0.5u
XM2 A INP TAIL TAIL sg13_lv_pmos w=10u l=0.5u
XM3B N1 N1 X3 VSS sg13_lv_nmos w=24u l=0.5u
XM3A X3 N1 VSS VSS sg13_lv_nmos w=6u l=1u
XM4B A N1 X4 VSS sg13_lv_nmos w=24u l=0.5u
XM4A X4 N1 VSS VSS sg13_lv_nmos w=6u l=1u
* second stage
XM6B OUT A X6 VSS sg13_lv_nmos w=24u l=0.5u m=4
XM6A X6 A VSS VSS sg13_lv_nmos w=6u l=1u m=4
XM7 OUT VBP VDD VDD sg13_lv_pmos w=6u l=1u m=10
* compensation
XCC OUT NC cap_cmim w=25u l=25u
XM8 NC G8 A VSS sg13_lv_nmos w=10u l=0.5u
* replica
XM10 G8 VBP VDD VDD sg13_lv_pmos w=6u l=1u
XM9 G8 G8 S9 VSS sg13_lv_nmos w=2u l=0.5u
XM11B S9 S9 X11 VSS sg13_lv_nmos w=9.6u l=0.5u
XM11A X11 S9 VSS VSS sg13_lv_nmos w=2.4u l=1u
.ends pufcyc_opamp
