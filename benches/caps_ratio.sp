Pufcyc capacitor ratios, one mismatch sample a run
* signoff draws each cap_cmim unit's mismatch (1 % / sqrt(area in um2) a unit)

* both tops at AC ground
VTA  a_top 0 0
VTB  b_top 0 0
* each bottom driven in turn by 1 V AC, the others at AC ground
VACS a_cs 0 dc 0 ac 0
VACF a_cf 0 dc 0 ac 0
VBCS b_cs 0 dc 0 ac 0
VBCF b_cf 0 dc 0 ac 0
X1 a_top a_cs a_cf b_top b_cs b_cf 0 pufcyc_caps

.control
set num_threads=1
* C = |Im I| / (2 pi f) into its own top, as the summing node sees it: a bottom's wiring to
* VSS (11-14 fF drawn) is driven by a switch, not in the gain of two, left out
let w = 2 * pi * 1e6
alter vacf ac = 0
alter vbcs ac = 0
alter vbcf ac = 0
alter vacs ac = 1
ac lin 1 1meg 1meg
let c = abs(imag(i(vta))) / w
set csa = "$&c"
alter vacs ac = 0
alter vbcs ac = 0
alter vbcf ac = 0
alter vacf ac = 1
ac lin 1 1meg 1meg
let c = abs(imag(i(vta))) / w
set cfa = "$&c"
alter vacs ac = 0
alter vacf ac = 0
alter vbcf ac = 0
alter vbcs ac = 1
ac lin 1 1meg 1meg
let c = abs(imag(i(vtb))) / w
set csb = "$&c"
alter vacs ac = 0
alter vacf ac = 0
alter vbcs ac = 0
alter vbcf ac = 1
ac lin 1 1meg 1meg
let c = abs(imag(i(vtb))) / w
set cfb = "$&c"
let csa = $csa
let cfa = $cfa
let csb = $csb
let cfb = $cfb
* Cs/Cf - 1 (%), signed. Bound: about VR1 a step gives x' = (1 + r) x - r 0.3 V D, r = Cs/Cf
* = 1 + e, the ideal 2 x - 0.3 V D plus e (x - 0.3 V D), at most 0.3 V |e| in the redundancy,
* weighed 1/2^k at the input; eight steps of one sign stay under 0.3 V |e|: < 0.5 LSB (1.17 mV)
* needs |e| < 0.39 % in each set (A: steps 1, 3, 5, 7; B: 2, 4, 6, 8)
let ra = (csa / cfa - 1) * 100
let rb = (csb / cfb - 1) * 100
* ratio_err_pct: the worse set, absolute
let rerr = abs(ra)
if abs(rb) > rerr
  let rerr = abs(rb)
end
* sets_ab_pct: (Cs + Cf) of A over B, less 1; moves only the feedback factors, so the
* finite-gain error (about 0.2 % at 60 dB) by that ratio times itself: reported, not bound
let sab = ((csa + cfa) / (csb + cfb) - 1) * 100
* gain_ab_pct: (1 + Cs/Cf) of A over B, less 1
let gab = ((1 + csa / cfa) / (1 + csb / cfb) - 1) * 100
let csaf = csa * 1e15
echo "cs_a_ff = $&csaf"
echo "ratio_a_pct = $&ra"
echo "ratio_b_pct = $&rb"
echo "ratio_err_pct = $&rerr"
echo "sets_ab_pct = $&sab"
echo "gain_ab_pct = $&gab"
.endc
.end
