Pufcyc switches: on-resistance of every type (review R4)
vdd  vdd 0 {vdd}
* test level VL on every reference-side port (VIN OUT INN VR0 VR1 VR2 CIN) but the fed one
vl   vl  0 0.3
vr0  vr0 0 0.3
* five copies with a set of switches closed each; gate levels
* ---- copy 1: TA0, AIN (A_CS, A_CF), TB0, BCO, BFO, RS (INN fed), MIN (CIN fed) ----
X1 vdd 0 vl vl i1inn i1cin vl vl vl i1at i1acs i1acf i1bt i1bcs i1bcf
+ vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd vdd 0 vdd 0 vdd 0 0 0 vdd vdd vdd vdd 0 0 vdd pufcyc_switches
* ---- copy 2: TAI, ACO, AFO, TBI, BR1, BFO, MOU (CIN fed) ----
X2 vdd 0 vl vl vl i2cin vl vl vl i2at i2acs i2acf i2bt i2bcs i2bcf
+ 0 vdd 0 vdd vdd 0 vdd 0 0 0 vdd vdd 0 vdd 0 vdd vdd 0 0 vdd 0 vdd 0 0 vdd vdd 0 pufcyc_switches
* ---- copy 3: AR0 (A_CS), BR2 (B_CS) ----
X3 vdd 0 vl vl vl vl vl vl vl vl i3acs vl vl i3bcs vl
+ 0 0 0 vdd 0 vdd 0 vdd vdd 0 vdd vdd 0 0 0 vdd 0 vdd 0 0 vdd 0 0 0 vdd 0 vdd pufcyc_switches
* ---- copy 4: AR1 (A_CS), BR0 (B_CS) ----
X4 vdd 0 vl vl vl vl vl vl vl vl i4acs vl vl i4bcs vl
+ 0 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 vdd 0 vdd vdd 0 vdd vdd 0 0 vdd 0 vdd pufcyc_switches
* ---- copy 5: AR2 (A_CS) ----
X5 vdd 0 vl vl vl vl vl vl vl vl i5acs vl vl vl vl
+ 0 0 0 vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd 0 vdd pufcyc_switches
* test currents, 1 uA into each node under test (a cap node, INN or CIN), only its switch
* under test closed: Ron = (V(node) - VL) / 1 uA; open switches on it see a few mV
ia1 0 i1at 1u
ib1 0 i1acs 1u
ic1 0 i1acf 1u
id1 0 i1bt 1u
ie1 0 i1bcs 1u
if1 0 i1bcf 1u
ig1 0 i1inn 1u
ih1 0 i1cin 1u
ia2 0 i2at 1u
ib2 0 i2acs 1u
ic2 0 i2acf 1u
id2 0 i2bt 1u
ie2 0 i2bcs 1u
if2 0 i2bcf 1u
ih2 0 i2cin 1u
ib3 0 i3acs 1u
ie3 0 i3bcs 1u
ib4 0 i4acs 1u
ie4 0 i4bcs 1u
ib5 0 i5acs 1u
* ---- copy 6: power-down as clkgen sets it (every switch off but the mux TG to OUT, so CIN
* rests on OUT), OUT and INN at VSS as the op-amp holds them, VIN at 0.9 V (the most drop),
* references at their levels; the cap nodes float. ipd_switches_na: the current drawn from
* VIN and the references.
vpin  pin  0 0.9
vpr0  pr0  0 0.3
vpr1  pr1  0 0.6
vpr2  pr2  0 0.9
X6 vdd 0 pin 0 0 p6cin pr0 pr1 pr2 p6at p6acs p6acf p6bt p6bcs p6bcf
+ 0 0 0 vdd 0 vdd 0 vdd 0 0 vdd vdd 0 0 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 pufcyc_switches
.control
set num_threads=1
* operating points, VL = 0.3 ... 0.9 V in 25 mV steps. Worst Ron (kOhm) of each type
let tg_in = 0
let tg_out = 0
let tg_mux = 0
let n_top = 0
let n_inn = 0
let n_r0 = 0
let n_rs = 0
let tg_r1 = 0
let p_r2 = 0
* the three levels of the review, filled in the sweep
let rin3 = 0
let rin6 = 0
let rin9 = 0
let out3 = 0
let out6 = 0
let out9 = 0
let mux3 = 0
let mux6 = 0
let mux9 = 0
let vv = 0.3
while vv < 0.9125
  alter vl dc = $&vv
  op
  * transmission gates: every level
  let r = max( (v(i1acs)-v(vl)), (v(i1acf)-v(vl)) ) / 1u / 1k
  if r > tg_in
    let tg_in = r
  end
  let r = max( max( (v(i2acs)-v(vl)), (v(i2acf)-v(vl)) ), max( (v(i1bcs)-v(vl)), (v(i1bcf)-v(vl)) ) ) / 1u / 1k
  if r > tg_out
    let tg_out = r
  end
  let r = max( (v(i1cin)-v(vl)), (v(i2cin)-v(vl)) ) / 1u / 1k
  if r > tg_mux
    let tg_mux = r
  end
  * keep the three levels of the review for printing
  let a = max( (v(i1acs)-v(vl)), (v(i1acf)-v(vl)) ) / 1u / 1k
  let b = max( max( (v(i2acs)-v(vl)), (v(i2acf)-v(vl)) ), max( (v(i1bcs)-v(vl)), (v(i1bcf)-v(vl)) ) ) / 1u / 1k
  let c = max( (v(i1cin)-v(vl)), (v(i2cin)-v(vl)) ) / 1u / 1k
  if abs(vv - 0.3) < 1m
    let rin3 = a
    let out3 = b
    let mux3 = c
  end
  if abs(vv - 0.6) < 1m
    let rin6 = a
    let out6 = b
    let mux6 = c
  end
  if abs(vv - 0.9) < 1m
    let rin9 = a
    let out9 = b
    let mux9 = c
  end
  * switches that pass one level only: VR0 or INN (tops, INN, DAC VR0, reset) at 0.3 V, the
  * VR1 TG at 0.6 V, the VR2 PMOS at 0.9 V
  if abs(vv - 0.3) < 1m
    let n_top = max( (v(i1at)-v(vl)), (v(i1bt)-v(vl)) ) / 1u / 1k
    let n_inn = max( (v(i2at)-v(vl)), (v(i2bt)-v(vl)) ) / 1u / 1k
    let n_r0 = max( (v(i3acs)-v(vl)), (v(i4bcs)-v(vl)) ) / 1u / 1k
    let n_rs = (v(i1inn)-v(vl)) / 1u / 1k
  end
  if abs(vv - 0.6) < 1m
    let tg_r1 = max( (v(i4acs)-v(vl)), (v(i2bcs)-v(vl)) ) / 1u / 1k
  end
  if abs(vv - 0.9) < 1m
    let p_r2 = max( (v(i5acs)-v(vl)), (v(i3bcs)-v(vl)) ) / 1u / 1k
  end
  let vv = vv + 0.025
end
echo "ron_vin_tg_300mv_kohm = $&rin3"
echo "ron_vin_tg_600mv_kohm = $&rin6"
echo "ron_vin_tg_900mv_kohm = $&rin9"
echo "ron_out_tg_300mv_kohm = $&out3"
echo "ron_out_tg_600mv_kohm = $&out6"
echo "ron_out_tg_900mv_kohm = $&out9"
echo "ron_mux_tg_300mv_kohm = $&mux3"
echo "ron_mux_tg_600mv_kohm = $&mux6"
echo "ron_mux_tg_900mv_kohm = $&mux9"
echo "ron_vin_tg_worst_kohm = $&tg_in"
echo "ron_out_tg_worst_kohm = $&tg_out"
echo "ron_mux_tg_worst_kohm = $&tg_mux"
echo "ron_top_vr0_kohm = $&n_top"
echo "ron_top_inn_kohm = $&n_inn"
echo "ron_dac_vr0_kohm = $&n_r0"
echo "ron_dac_vr1_kohm = $&tg_r1"
echo "ron_dac_vr2_kohm = $&p_r2"
echo "ron_reset_kohm = $&n_rs"
let rmax = max( max( max(tg_in, tg_out), max(n_top, n_inn) ), max( max(n_r0, tg_r1), max(p_r2, n_rs) ) )
* ron_load_ns, Ron into its load: a bottom, DAC or OUT switch 340 fF; a top or INN switch 680 fF
* (Cs + Cf), the reset switch 680 fF (as large as a set, a bound); the mux 50 fF (two comparator
* input pairs, about 30 fF, and junctions), judged here by that much smaller load, not in
* ron_max_kohm
let t1 = max( max(tg_in, tg_out), max(n_r0, max(tg_r1, p_r2)) ) * 340f * 1k
let t2 = max( max(n_top, n_inn), n_rs ) * 680f * 1k
let t3 = tg_mux * 50f * 1k
let tl = max( max(t1, t2), t3 ) * 1e9
* power-down leakage (the sweep's last point: the copy 6 sources do not depend on VL)
* (sum of what each source delivers; a source that takes current counts zero)
let ipd = ( (abs(i(vpin))-i(vpin)) + (abs(i(vpr0))-i(vpr0)) + (abs(i(vpr1))-i(vpr1)) + (abs(i(vpr2))-i(vpr2)) ) / 2 * 1e9
echo "ipd_switches_na = $&ipd"
echo "ron_max_kohm = $&rmax"
echo "ron_load_ns = $&tl"
.endc
.end
