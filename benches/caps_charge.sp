Pufcyc capacitor array, charge per bottom
* 1 V AC at 1 MHz on one bottom of each instance; the other nodes at 0 V
VAC  vac 0 dc 0 ac 1
* ammeters holding each top at 0 V
VT1  t1 0 0
VT2  t2 0 0
VT3  t3 0 0
VT4  t4 0 0
* ports: A_TOP A_CS A_CF B_TOP B_CS B_CF VSS (no supply port: {vdd} unused)
X1 t1 vac 0   0  0   0   0 pufcyc_caps
X2 t2 0   vac 0  0   0   0 pufcyc_caps
X3 0  0   0   t3 vac 0   0 pufcyc_caps
X4 0  0   0   t4 0   vac 0 pufcyc_caps
.control
set num_threads=1
ac lin 1 1e6 1e6
* C = |I| / (2 pi f): the bottom's whole coupling to its top (MIM units and wiring between),
* the part that sets the gain of two; its load to VSS is left out (a switch drives it)
let k = 1e15 / (2 * pi * 1e6)
let csa = mag(i(vt1)) * k
let cfa = mag(i(vt2)) * k
let csb = mag(i(vt3)) * k
let cfb = mag(i(vt4)) * k
let ea = abs(csa / cfa - 1) * 100
let eb = abs(csb / cfb - 1) * 100
echo "cs_a_ff = $&csa"
echo "cf_a_ff = $&cfa"
echo "cs_b_ff = $&csb"
echo "cf_b_ff = $&cfb"
echo "ratio_a_err_pct = $&ea"
echo "ratio_b_err_pct = $&eb"
.endc
.end
