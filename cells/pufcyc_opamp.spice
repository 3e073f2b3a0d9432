* Pufcyc residue amplifier, two-stage Miller
.subckt pufcyc_opamp VDD VSS EN VBP INP INN OUT
* enable inverter (no static current)
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* power-down: VBP to VDD (here and in the bias cell), so M5, M7 and M10 cut every static
* branch; OUT and INN to VSS so that no large device sees V_DS.
* INN's pull-down is a stack of two minimum NMOS: its off-current charges the
* summing node through Cf; at ff_hot, 0.3 V: 0.27 nA (one device: 0.60 nA)
XMPU VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMDO OUT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDI INN ENB XDI VSS sg13_lv_nmos w=0.15u l=0.13u
XMDJ XDI ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* tail: 2.5x the bias cell's 12 uA diode (30 um, L = 1 um, 0.4 uA/sq): 30 uA at tt;
* V_SD 0.31 V against V_SD,sat 0.10 V at ss_cold. Tail, second stage and replica: 73-171 uA
* in all over corners
XM5 TAIL VBP VDD VDD sg13_lv_pmos w=12.5u l=1u m=6
* input pair, PMOS (INP at VR0 = 0.3 V), wells at the common source (no body effect):
* 0.75 uA/sq, gm/Id about 12; L = 1 um for V_A (first stage 29 -> 31.5 dB at
* ff_hot against L = 0.5 um); about 0.14 pF of gate on INN, inside beta = 0.44
XM1 N1 INN TAIL TAIL sg13_lv_pmos w=20u l=1u
XM2 A INP TAIL TAIL sg13_lv_pmos w=20u l=1u
* mirror load, 15 uA each: V_A = V_GS3 = V_GS6 (0.3-0.45 V). Self-cascode pairs here and in
* M6 and M11 (lower device L = 1 um, upper 4x wider at L = 0.5 um, one gate): the kit's NMOS
* has an Early voltage of only about 2 V even at L = 4 um (halo implants), at most about
* 30 dB a stage; the pair gives about 4x the output resistance with no bias line
XM3B N1 N1 X3 VSS sg13_lv_nmos w=24u l=0.5u
XM3A X3 N1 VSS VSS sg13_lv_nmos w=6u l=1u
XM4B A N1 X4 VSS sg13_lv_nmos w=24u l=0.5u
XM4A X4 N1 VSS VSS sg13_lv_nmos w=6u l=1u
* second stage: M6 = 5 units of M4 at 80 uA (density within 7 % of M4, small
* systematic offset); self-cascode for gain at OUT = 0.3 V (V_DS 0.3 V; OUT 0.3-0.9 V)
XM6B OUT A X6 VSS sg13_lv_nmos w=24u l=0.5u m=5
XM6A X6 A VSS VSS sg13_lv_nmos w=6u l=1u m=5
* PMOS load, 80 uA at tt: I7 > I5 (1 + CL/Cc), so the second stage never
* slews slower than the first (with I7 = 1.5 I5 the step overshot by 5 mV);
* 0.4 uA/sq keeps V_SD,sat at 0.10-0.14 V (ss_cold, tt) for the 0.24 V left
* at OUT = 0.9 V and 1.14 V
XM7 OUT VBP VDD VDD sg13_lv_pmos w=12.5u l=1u m=16
* compensation (load: the flip-around stage, Cs = Cf = 340 fF, about 0.9 pF in all): Cc
* 23.5 x 23.5 um (about 0.85 pF) in series with the triode NMOS M8 (Rz about 6/gm6:
* left-half-plane zero). With the repaired bias (80 uA at ss_cold) 21 um overshot 0.7 % on the
* up step (96.3 ns at ss_cold). 23 um settles the nominal sample fastest (worst step 81.6 ns at
* ss_cold, 86.9 at 23.5 um) but rings across the 1 mV band on 4 of the model bench's 30
* mismatch samples there (up to 96.5 ns); 23.5 um: at most 92.9 ns over them (doc/failures.md F38)
XCC OUT NC cap_cmim w=23.5u l=23.5u
XM8 NC G8 A VSS sg13_lv_nmos w=4u l=0.5u
* replica: M10 (5 uA) into M9 (diode, as M8 at L = 0.5 um) on M11 (0.4 units
* of M6, diode) so that V_S9 ~ V_A = V_GS6 and V_GS8 = V_GS9 with the same body
* effect: Rz x gm6 stays 5.3-6.2 over corners and output levels. Headroom:
* V_A + V_GS9 + V_SD10,sat leaves >= 0.16 V at ss_cold, 1.14 V (R5 asks 0.1 V)
XM10 G8 VBP VDD VDD sg13_lv_pmos w=12.5u l=1u
XM9 G8 G8 S9 VSS sg13_lv_nmos w=2u l=0.5u
XM11B S9 S9 X11 VSS sg13_lv_nmos w=9.6u l=0.5u
XM11A X11 S9 VSS VSS sg13_lv_nmos w=2.4u l=1u
.ends pufcyc_opamp
