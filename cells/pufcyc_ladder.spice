* Pufcyc threshold ladder

.subckt pufcyc_ladder VR0 VR2 VTL VTH EN VDD VSS
* EN inverter for the switch gate (ENB high = switch off); small, it only
* drives the switch gate
XMI1 ENB EN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2 ENB EN  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* series switch at 0.9 V, open while EN is low (the ladder then rests at VR0: no floating
* node, no reference current): PMOS (an NMOS has only 0.24 V of drive at ss_cold).
* 40 um: about 105 Ohm at ss_cold (4.2 kOhm um), which moves VTH by
* 6 uA x 105 Ohm x 5/8 = 0.4 mV. Off, its gate is at VDD above its source
* at 0.9 V, so it leaks far less than at V_GS = 0.
XMS  T8  ENB VR2 VDD sg13_lv_pmos w=40u l=0.13u ng=4
* eight equal units, W = 2 um, L = 96 um: 12.5 kOhm each, 100 kOhm in all,
* 6 uA from the references; taps VTL at 3/8 (0.525 V), VTH at 5/8 (0.675 V) (R1), source
* resistance 3/8 x 5/8 x 100 k = 23 kOhm
XR1  VR0 T1  VSS rppd w=2u l=96u
XR2  T1  T2  VSS rppd w=2u l=96u
XR3  T2  VTL VSS rppd w=2u l=96u
XR4  VTL T4  VSS rppd w=2u l=96u
XR5  T4  VTH VSS rppd w=2u l=96u
XR6  VTH T6  VSS rppd w=2u l=96u
XR7  T6  T7  VSS rppd w=2u l=96u
XR8  T7  T8  VSS rppd w=2u l=96u
* tap decoupling against comparator kick-back: 1 pF each (1.5 pF gave
* 0.51 us to 1 mV at ss_cold); 23 kOhm x 1 pF = 23 ns, 0.29 us to 1 mV at ss_cold
XC1  VTL VSS cap_cmim w=25.8u l=25.8u
XC2  VTH VSS cap_cmim w=25.8u l=25.8u
.ends pufcyc_ladder
