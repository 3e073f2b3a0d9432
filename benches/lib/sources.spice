* Pufcyc bench sources
* the system around the converter in place of ideal sources (second review, case 4); each
* deck keeps its ideal sources (their currents are the figures) and drives the converter
* through these

* References: each from a buffer of 200 Ohm output impedance, with 20 pF of decoupling at the
* converter's pin (100-200 Ohm and 10-50 pF moved the residue by at most 1.2 mV at the review)
.subckt pufcyc_refs VR0I VR1I VR2I VR0 VR1 VR2 VSS
RB0 VR0I VR0 200
CB0 VR0 VSS 20p
RB1 VR1I VR1 200
CB1 VR1 VSS 20p
RB2 VR2I VR2 200
CB2 VR2 VSS 20p
.ends pufcyc_refs

* Input: the telemetry source, 1 kOhm (a divider tap) with 10 pF at the pin
.subckt pufcyc_vsrc VS VIN VSS
RS VS VIN 1k
CS VIN VSS 10p
.ends pufcyc_vsrc

* Clock: the kit's sg13g2_inv_2 on its own supply (not counted in the converter's current),
* into 20 fF of wire; its input is the inverted clock
.subckt pufcyc_ckdrv CKI CLK VDDC VSS
XI CLK CKI VDDC VSS sg13g2_inv_2
CW CLK VSS 20f
.ends pufcyc_ckdrv
