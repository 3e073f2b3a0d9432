caps_ratio: capacitor ratios of the two flip-around sets, one mismatch sample a run
* pufcyc_caps alone: each bottom (A_CS, A_CF, B_CS, B_CF) driven in turn by 1 V AC, the
* others and both tops held at AC ground; at 1 MHz the current into its own top is
* j 2 pi f C of the capacitor as the summing node sees it: a bottom's wiring to VSS (11-14 fF
* in the drawn array), which a switch drives, does not enter the gain of two and is left out.
* signoff draws each cap_cmim unit's mismatch (1 % / sqrt(area in um2) a unit).
*
* Bound on Cs/Cf. About the mid level VR1, a step gives x' = (1 + r) x - r 0.3 V D with
* r = Cs/Cf; with r = 1 + e this is the ideal 2 x - 0.3 V D plus e (x - 0.3 V D). Within the
* redundancy |x - 0.3 V D| <= 0.3 V, so step k adds at most 0.3 V |e| to its residue, which
* the remaining steps weigh as 0.3 V |e| / 2^k at the input. Eight steps with errors of one
* sign: 0.3 V |e| (1/2 + 1/4 + ... + 1/256) < 0.3 V |e|. For less than 0.5 LSB (1.17 mV):
* |e| < 0.39 % in each set (set A serves steps 1, 3, 5, 7, set B steps 2, 4, 6, 8).
* Set A against set B: the gain of each set is 1 + Cs/Cf of its own; the ratio of the sets'
* Cs + Cf moves only their feedback factors, so the finite-gain error (about 0.2 % at 60 dB)
* by that ratio times itself: reported, not bound.
* Figures (in %): ratio_a_pct, ratio_b_pct (Cs/Cf - 1, signed), ratio_err_pct (the worse
* of both, absolute), sets_ab_pct ((Cs + Cf) of A over that of B, less 1, signed),
* gain_ab_pct ((1 + Cs/Cf) of A over that of B, less 1, signed).

VTA  a_top 0 0
VTB  b_top 0 0
VACS a_cs 0 dc 0 ac 0
VACF a_cf 0 dc 0 ac 0
VBCS b_cs 0 dc 0 ac 0
VBCF b_cf 0 dc 0 ac 0
X1 a_top a_cs a_cf b_top b_cs b_cf 0 pufcyc_caps

.control
set num_threads=1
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
let ra = (csa / cfa - 1) * 100
let rb = (csb / cfb - 1) * 100
let rerr = abs(ra)
if abs(rb) > rerr
  let rerr = abs(rb)
end
let sab = ((csa + cfa) / (csb + cfb) - 1) * 100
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
