Pufcyc phases: the clock generator's chain over a frame
* td: the controls' delay after CLK falling, and QH and QL's after their 10 ns, 0.05-20 ns
* (a flop gives 0.13-0.39 ns; the chip's clock skew and routes add to it, review R13)
.param td=0.05n
vdd  vdd 0 {vdd}
* 4 MHz, rising edges at 25 ns + k x 250 ns, 0.2 ns edges
vclk clk 0 pulse(0 {vdd} 24.9n 0.2n 0.2n 124.8n 250n)
* sleep for edges 0-1 (CLK running); high from 425 ns, 100 ns before the first wait clock
* e0 (k = 2)
ven  en  0 pwl(0 0 424.9n 0 425.1n {vdd})
* controls as the sequencer makes them, each td after the CLK falling edge before their clock
* (first with EN high: 650 ns): SMP, RST, AMPA, AMPB and CMPEN
*   k = 3..5 wait: SMP RST       k = 6 clock 0: SMP RST CMPEN
*   k = 7..14 clocks 1..8: AMPA (odd) / AMPB (even) with CMPEN
*   k = 15 clock 9: SMP RST      k = 16 clock 0 of the next frame
vsmp smp 0 pwl(0 0 {650n+td} 0 {650.2n+td} {vdd} {1650n+td} {vdd} {1650.2n+td} 0
+ {3650n+td} 0 {3650.2n+td} {vdd})
vrst rst 0 pwl(0 0 {650n+td} 0 {650.2n+td} {vdd} {1650n+td} {vdd} {1650.2n+td} 0
+ {3650n+td} 0 {3650.2n+td} {vdd})
vcmpen cmpen 0 pwl(0 0 {1400n+td} 0 {1400.2n+td} {vdd} {3650n+td} {vdd} {3650.2n+td} 0
+ {3900n+td} 0 {3900.2n+td} {vdd})
vampa ampa 0 pwl(0 0 {1650n+td} 0 {1650.2n+td} {vdd} {1900n+td} {vdd} {1900.2n+td} 0
+ {2150n+td} 0 {2150.2n+td} {vdd} {2400n+td} {vdd} {2400.2n+td} 0
+ {2650n+td} 0 {2650.2n+td} {vdd} {2900n+td} {vdd} {2900.2n+td} 0
+ {3150n+td} 0 {3150.2n+td} {vdd} {3400n+td} {vdd} {3400.2n+td} 0)
vampb ampb 0 pwl(0 0 {1900n+td} 0 {1900.2n+td} {vdd} {2150n+td} {vdd} {2150.2n+td} 0
+ {2400n+td} 0 {2400.2n+td} {vdd} {2650n+td} {vdd} {2650.2n+td} 0
+ {2900n+td} 0 {2900.2n+td} {vdd} {3150n+td} {vdd} {3150.2n+td} 0
+ {3400n+td} 0 {3400.2n+td} {vdd} {3650n+td} {vdd} {3650.2n+td} 0)
* QH and QL as the comparators' hold latches give them, 10 ns + td after CLK falling, for the
* digit each set registers at the next rising edge: A +1 (QH QL = 11), B 0 (01), A -1 (00),
* B +1, A 0, B -1, A +1, B 0 for clocks 1..8 (every DAC switch of both sets is used); a wrong
* or late digit shows on the DAC switches (benches/phases.py, digit_errors)
vqh qh 0 pwl(0 0 {1660n+td} 0 {1660.2n+td} {vdd} {1910n+td} {vdd} {1910.2n+td} 0
+ {2410n+td} 0 {2410.2n+td} {vdd} {2660n+td} {vdd} {2660.2n+td} 0
+ {3160n+td} 0 {3160.2n+td} {vdd} {3410n+td} {vdd} {3410.2n+td} 0)
vql ql 0 pwl(0 0 {1660n+td} 0 {1660.2n+td} {vdd} {2160n+td} {vdd} {2160.2n+td} 0
+ {2410n+td} 0 {2410.2n+td} {vdd} {2910n+td} {vdd} {2910.2n+td} 0
+ {3160n+td} 0 {3160.2n+td} {vdd})
* signal levels of the switch loads: VIN = OUT = INN = 0.6 V, references at their levels
vsig sig 0 0.6
vr0  vr0 0 0.3
vr1  vr1 0 0.6
vr2  vr2 0 0.9
* the two comparators' clock inputs, about 40 fF
ccclk cclk 0 40f
* clkgen into the real gate loads: the switch cell and the capacitor array
xclk vdd 0 clk en smp ampa ampb rst qh ql cmpen
+ ta0 tai ain ain_b aco aco_b afo afo_b ar0 ar1 ar1_b ar2_b tb0 tbi bco bco_b bfo bfo_b
+ br0 br1 br1_b br2_b rs min min_b mou mou_b cclk pufcyc_clkgen
xsw vdd 0 sig sig sig cin vr0 vr1 vr2 atop acs acf btop bcs bcf
+ ta0 tai ain ain_b aco aco_b afo afo_b ar0 ar1 ar1_b ar2_b tb0 tbi bco bco_b bfo bfo_b
+ br0 br1 br1_b br2_b rs min min_b mou mou_b pufcyc_switches
xcaps atop acs acf btop bcs bcf 0 pufcyc_caps
* the comparator inputs on CIN, about 30 fF
ccin cin 0 30f
* chgtol 1e-15: with the default 1e-14 the run stopped on cclk at ss_cold (doc/failures.md F39)
.option method=gear reltol=1e-4 chgtol=1e-15
.save v(clk) v(en) v(cclk) i(vdd)
+ v(ta0) v(tai) v(ain) v(ain_b) v(aco) v(aco_b) v(afo) v(afo_b) v(ar0) v(ar1) v(ar1_b)
+ v(ar2_b) v(tb0) v(tbi) v(bco) v(bco_b) v(bfo) v(bfo_b) v(br0) v(br1) v(br1_b) v(br2_b)
+ v(rs) v(min) v(min_b) v(mou) v(mou_b)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set k = 0
* the frame once for each td; run N to phases_N.dat, whose worst benches/phases.py prints
foreach tdv 0.05n 0.5n 1.5n 5n 20n
  alterparam td = $tdv
  reset
  * step limit 2 ns: 5 and 10 ns stopped on cclk at ss_cold (doc/failures.md F34)
  tran 1n 4100n 0 2n
  * first run only. idd_ua: VDD over a whole frame converting (k = 6..16); idd_off_ua:
  * sleep, 100-400 ns, CLK running (clkgen and switch gates alone)
  if $k = 0
    meas tran iddf avg i(vdd) from=1525n to=4025n
    meas tran iddo avg i(vdd) from=100n to=400n
    let idd = -iddf * 1e6
    let iddo_ua = abs(iddo) * 1e6
    echo "idd_ua = $&idd"
    echo "idd_off_ua = $&iddo_ua"
  end
  wrdata phases_{$k}.dat v(clk) v(en) v(cclk) v(ta0) v(tai) v(ain) v(ain_b) v(aco) v(aco_b) v(afo) v(afo_b) v(ar0) v(ar1) v(ar1_b) v(ar2_b) v(tb0) v(tbi) v(bco) v(bco_b) v(bfo) v(bfo_b) v(br0) v(br1) v(br1_b) v(br2_b) v(rs) v(min) v(min_b) v(mou) v(mou_b)
  let kk = $k + 1
  set k = "$&kk"
end
.endc
.end
