Pufcyc phases: the clkgen's ordered chain at every CLK rising edge over a frame (review R7)
* pufcyc_clkgen drives the real gate loads: pufcyc_switches with its signal nodes at fixed
* levels (VIN = OUT = INN = 0.6 V, mid-scale, references at their levels) and pufcyc_caps on
* the cap nodes. CLK 4 MHz, rising edges at 25 ns + k x 250 ns (50 % point, 0.2 ns edges).
* EN low for edges 0 and 1 (sleep, CLK running), high from 425 ns, 100 ns before the first
* wait clock e0 (k = 2). The controls, as the sequencer makes them, change 0.5 ns (even k)
* or 0.8 ns (odd k) after the edge, in 0.2 ns:
*   k = 2..5  wait: SMP RST       k = 6  clock 0: SMP RST CMPEN
*   k = 7..14 clocks 1..8: AMPA (odd clocks) / AMPB (even) with CMPEN; digits loaded at the
*             edge where their set starts amplifying and held: A +1, B 0, A -1, B +1, A 0,
*             B -1, A +1, B 0 (every DAC switch of both sets is used)
*   k = 15    clock 9: SMP RST    k = 16 clock 0 of the next frame
* Figures: idd_ua (average VDD current from edge k = 6 to k = 16, a whole frame converting),
* idd_off_ua (sleep, 100-400 ns, CLK running: clkgen and switch gates alone); the post
* script benches/phases.py reads phases.dat and prints min_gap_ns, max_chain_ns,
* order_violations (its header gives the definitions, 50 % crossings).
vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 124.8n 250n)
ven  en  0 pwl(0 0 424.9n 0 425.1n {vdd})
vsmp smp 0 pwl(0 0 525.5n 0 525.7n {vdd} 1775.8n {vdd} 1776n 0 3775.8n 0 3776n {vdd})
vampa ampa 0 pwl(0 0 1775.8n 0 1776n {vdd} 2025.5n {vdd} 2025.7n 0 2275.8n 0 2276n {vdd}
+ 2525.5n {vdd} 2525.7n 0 2775.8n 0 2776n {vdd} 3025.5n {vdd} 3025.7n 0 3275.8n 0 3276n {vdd}
+ 3525.5n {vdd} 3525.7n 0)
vampb ampb 0 pwl(0 0 2025.5n 0 2025.7n {vdd} 2275.8n {vdd} 2276n 0 2525.5n 0 2525.7n {vdd}
+ 2775.8n {vdd} 2776n 0 3025.5n 0 3025.7n {vdd} 3275.8n {vdd} 3276n 0 3525.5n 0 3525.7n {vdd}
+ 3775.8n {vdd} 3776n 0)
vrst rst 0 pwl(0 0 525.5n 0 525.7n {vdd} 1775.8n {vdd} 1776n 0 3775.8n 0 3776n {vdd})
vda0 da0 0 pwl(0 0 2275.8n 0 2276n {vdd} 2775.8n {vdd} 2776n 0)
vda1 da1 0 pwl(0 0 2775.8n 0 2776n {vdd} 3275.8n {vdd} 3276n 0)
vda2 da2 0 pwl(0 0 1775.8n 0 1776n {vdd} 2275.8n {vdd} 2276n 0 3275.8n 0 3276n {vdd})
vdb0 db0 0 pwl(0 0 3025.5n 0 3025.7n {vdd} 3525.5n {vdd} 3525.7n 0)
vdb1 db1 0 pwl(0 0 2025.5n 0 2025.7n {vdd} 2525.5n {vdd} 2525.7n 0 3525.5n 0 3525.7n {vdd})
vdb2 db2 0 pwl(0 0 2525.5n 0 2525.7n {vdd} 3025.5n {vdd} 3025.7n 0)
vcmpen cmpen 0 pwl(0 0 1525.5n 0 1525.7n {vdd} 3775.8n {vdd} 3776n 0 4025.5n 0 4025.7n {vdd})
* signal levels of the switch loads
vsig sig 0 0.6
vr0  vr0 0 0.3
vr1  vr1 0 0.6
vr2  vr2 0 0.9
* the two comparators' clock inputs, about 40 fF
ccclk cclk 0 40f
xclk vdd 0 clk en smp ampa ampb rst da0 da1 da2 db0 db1 db2 cmpen
+ ta0 tai ain ain_b aco aco_b afo afo_b ar0 ar1 ar1_b ar2_b tb0 tbi bco bco_b bfo bfo_b
+ br0 br1 br1_b br2_b rs min min_b mou mou_b cclk pufcyc_clkgen
xsw vdd 0 sig sig sig cin vr0 vr1 vr2 atop acs acf btop bcs bcf
+ ta0 tai ain ain_b aco aco_b afo afo_b ar0 ar1 ar1_b ar2_b tb0 tbi bco bco_b bfo bfo_b
+ br0 br1 br1_b br2_b rs min min_b mou mou_b pufcyc_switches
xcaps atop acs acf btop bcs bcf 0 pufcyc_caps
* the comparator inputs on CIN, about 30 fF
ccin cin 0 30f
.option method=gear reltol=1e-4
.save v(clk) v(en) v(cclk) i(vdd)
+ v(ta0) v(tai) v(ain) v(ain_b) v(aco) v(aco_b) v(afo) v(afo_b) v(ar0) v(ar1) v(ar1_b)
+ v(ar2_b) v(tb0) v(tbi) v(bco) v(bco_b) v(bfo) v(bfo_b) v(br0) v(br1) v(br1_b) v(br2_b)
+ v(rs) v(min) v(min_b) v(mou) v(mou_b)
.control
set num_threads=1
tran 1n 4100n 0 10n
meas tran iddf avg i(vdd) from=1525n to=4025n
meas tran iddo avg i(vdd) from=100n to=400n
let idd = -iddf * 1e6
let iddo_ua = abs(iddo) * 1e6
echo "idd_ua = $&idd"
echo "idd_off_ua = $&iddo_ua"
set wr_singlescale
set wr_vecnames
wrdata phases.dat v(clk) v(en) v(cclk) v(ta0) v(tai) v(ain) v(ain_b) v(aco) v(aco_b) v(afo) v(afo_b) v(ar0) v(ar1) v(ar1_b) v(ar2_b) v(tb0) v(tbi) v(bco) v(bco_b) v(bfo) v(bfo_b) v(br0) v(br1) v(br1_b) v(br2_b) v(rs) v(min) v(min_b) v(mou) v(mou_b)
.endc
.end
