* Pufcyc capacitor array
.subckt pufcyc_caps A_TOP A_CS A_CF B_TOP B_CS B_CF VSS
* Cs = Cf = 340 fF a set, four 85 fF units each, drawn as separate instances so that the kit's
* mismatch acts on every unit (one unit 1 %/sqrt(55.7 um2) = 0.134 %, a capacitor 0.067 %,
* Cs/Cf 0.095 %, inside the 0.1 % budget; 5.72 um units gave 0.12 %, 0.114 and 0.142 % over
* 30 samples). Unit 7.46 x 7.46 um: 1.5 fF/um2 x 55.7 um2 + 40 aF/um x 29.8 um = 84.7 fF.
* PLUS (MIM top plate) on the tops; MINUS (Metal5, the larger parasitic to substrate) on the
* driven bottoms.
* 4 x 4 common-centroid core, a = A_CS, b = A_CF, c = B_CS, d = B_CF: each capacitor has one
* unit in each row and column, and its centroid is the array's
* core row 1: a b c d
XC11 A_TOP A_CS cap_cmim w=7.46u l=7.46u
XC12 A_TOP A_CF cap_cmim w=7.46u l=7.46u
XC13 B_TOP B_CS cap_cmim w=7.46u l=7.46u
XC14 B_TOP B_CF cap_cmim w=7.46u l=7.46u
* core row 2: c d a b
XC21 B_TOP B_CS cap_cmim w=7.46u l=7.46u
XC22 B_TOP B_CF cap_cmim w=7.46u l=7.46u
XC23 A_TOP A_CS cap_cmim w=7.46u l=7.46u
XC24 A_TOP A_CF cap_cmim w=7.46u l=7.46u
* core row 3: b a d c
XC31 A_TOP A_CF cap_cmim w=7.46u l=7.46u
XC32 A_TOP A_CS cap_cmim w=7.46u l=7.46u
XC33 B_TOP B_CF cap_cmim w=7.46u l=7.46u
XC34 B_TOP B_CS cap_cmim w=7.46u l=7.46u
* core row 4: d c b a
XC41 B_TOP B_CF cap_cmim w=7.46u l=7.46u
XC42 B_TOP B_CS cap_cmim w=7.46u l=7.46u
XC43 A_TOP A_CF cap_cmim w=7.46u l=7.46u
XC44 A_TOP A_CS cap_cmim w=7.46u l=7.46u
* ring of 20 dummies (6 x 6 in all; same unit, both plates on VSS): edge units etch like
* inner ones
XD01 VSS VSS cap_cmim w=7.46u l=7.46u
XD02 VSS VSS cap_cmim w=7.46u l=7.46u
XD03 VSS VSS cap_cmim w=7.46u l=7.46u
XD04 VSS VSS cap_cmim w=7.46u l=7.46u
XD05 VSS VSS cap_cmim w=7.46u l=7.46u
XD06 VSS VSS cap_cmim w=7.46u l=7.46u
XD07 VSS VSS cap_cmim w=7.46u l=7.46u
XD08 VSS VSS cap_cmim w=7.46u l=7.46u
XD09 VSS VSS cap_cmim w=7.46u l=7.46u
XD10 VSS VSS cap_cmim w=7.46u l=7.46u
XD11 VSS VSS cap_cmim w=7.46u l=7.46u
XD12 VSS VSS cap_cmim w=7.46u l=7.46u
XD13 VSS VSS cap_cmim w=7.46u l=7.46u
XD14 VSS VSS cap_cmim w=7.46u l=7.46u
XD15 VSS VSS cap_cmim w=7.46u l=7.46u
XD16 VSS VSS cap_cmim w=7.46u l=7.46u
XD17 VSS VSS cap_cmim w=7.46u l=7.46u
XD18 VSS VSS cap_cmim w=7.46u l=7.46u
XD19 VSS VSS cap_cmim w=7.46u l=7.46u
XD20 VSS VSS cap_cmim w=7.46u l=7.46u
.ends pufcyc_caps
