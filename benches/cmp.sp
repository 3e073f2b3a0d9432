cmp: Pufcyc comparators (cmpn at VTH, cmpp at VTL): offset, decision time, hold through reset, kick-back
* References: ideal sources at 0.675 V and 0.525 V (the ladder is judged by its own bench).
* Input: an ideal source VS (search levels) in series with VH (the hold sequence),
* through 1 kOhm (op-amp output at high frequency) onto OUT with 0.6 pF,
* then 2 kOhm (comparator mux) onto CIN, which drives INP of both comparators.
* Comparator clock: 4 MHz, evaluate (high) from 125 ns + k 250 ns for 125 ns, as
* CCLK is in the converter (it fires mid-step at the converter's CLK falling).

.param vthr=0.675 vtlr=0.525
.param vpre=0.6 vtest=0.6

VSUP vdd 0 {vdd}
VTH  vth 0 {vthr}
VTL  vtl 0 {vtlr}
VCLK clk 0 PULSE(0 {vdd} 125n 1n 1n 124n 250n)

* search levels: vpre for the first decision, vtest from 260 ns (in reset)
VS   s1 0 PWL(0 {vpre} 260n {vpre} 262n {vtest})
* hold sequence (steps in reset, 50 ns after the registering edge), zero before 500 ns;
* levels 0.6 + step: 0.3 0.9 0.6 0.75 0.45 0.6 0.3 0.9 0.9 0.45 0.6 0.6
VH   src s1 PWL(0 0 550n 0 552n -0.3 800n -0.3 802n 0.3 1050n 0.3 1052n 0
+ 1300n 0 1302n 0.15 1550n 0.15 1552n -0.15 1800n -0.15 1802n 0
+ 2050n 0 2052n -0.3 2300n -0.3 2302n 0.3 2550n 0.3 2552n 0.3
+ 2800n 0.3 2802n -0.15 3050n -0.15 3052n 0 3300n 0 3302n 0)
RSRC src out 1k
COUT out 0 0.6p
RMUX out cin 2k

XN vdd 0 clk cin vth qn qbn pufcyc_cmpn
XP vdd 0 clk cin vtl qp qbp pufcyc_cmpp
* sequencer flip-flop inputs
CQN  qn  0 3f
CQBN qbn 0 3f
CQP  qp  0 3f
CQBP qbp 0 3f

.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.save v(vdd) v(clk) v(src) v(out) v(qn) v(qbn) v(qp) v(qbp)

.control
set num_threads=1
* Loop state is kept in shell variables: vectors made with let live in the
* plot of the run before, which the next run does not see.
set worst_t = 0
set worst_o = 0
* ---- offset search and decision time, one comparator after the other ----
* For each comparator (c = 0: cmpn at VTH, c = 1: cmpp at VTL) and each direction
* (first decision below the test level, then above; or the reverse), a binary
* search over +-40 mV finds the trip level of the second decision in 11 short
* runs (0.04 mV); the mean of both directions is the offset, their gap the hysteresis.
foreach c 0 1
  if $c = 0
    set vref = 0.675
  else
    set vref = 0.525
  end
  foreach dir 0 1
    set lo = -0.04
    set hi = 0.04
    if $dir = 0
      let pre = $vref - 60m
    else
      let pre = $vref + 60m
    end
    alterparam vpre = $&pre
    repeat 11
      let mid = ($lo + $hi) / 2
      let vt = $vref + mid
      alterparam vtest = $&vt
      reset
      tran 1n 420n 0 0.5n
      let half = v(vdd)[0] / 2
      if $c = 0
        meas tran qf find v(qn) at=410n
      else
        meas tran qf find v(qp) at=410n
      end
      if qf > half
        set hi = "$&mid"
      else
        set lo = "$&mid"
      end
    end
    * decision time at 0.1 mV beyond the bracket, Q toggling from the first decision
    if $dir = 0
      set trip_up = $hi
      let vt = $vref + $hi + 0.1m
    else
      set trip_dn = $lo
      let vt = $vref + $lo - 0.1m
    end
    alterparam vtest = $&vt
    reset
    tran 1n 420n 0 0.5n
    let half = v(vdd)[0] / 2
    meas tran tclk when v(clk)=half rise=2
    * clock edge to the falling latch output (QB when Q rises, Q when it falls);
    * the other output follows within one gate delay
    if $c = 0
      if $dir = 0
        meas tran tq when v(qbn)=half fall=1 from=370n
      else
        meas tran tq when v(qn)=half fall=1 from=370n
      end
    else
      if $dir = 0
        meas tran tq when v(qbp)=half fall=1 from=370n
      else
        meas tran tq when v(qp)=half fall=1 from=370n
      end
    end
    let td = (tq - tclk) * 1e9
    echo "t_decide_ns = $&td"
    let wt = td
    if td < $worst_t
      let wt = $worst_t
    end
    set worst_t = "$&wt"
  end
  let ofs = abs($trip_up + $trip_dn) / 2 * 1000
  let hys = abs($trip_up - $trip_dn) * 1000
  if abs($trip_up) > 39m
    let ofs = 999
  end
  if abs($trip_dn) > 39m
    let ofs = 999
  end
  echo "offset_mv = $&ofs"
  echo "hysteresis_mv = $&hys"
end
echo "t_decide_ns = $worst_t"
* ---- hold through reset and kick-back: the sequence of twelve decisions ----
alterparam vpre = 0.6
alterparam vtest = 0.6
reset
tran 1n 3375n
linearize
let half = v(vdd)[0] / 2
let tt = time
* phase since the last evaluate edge (125 ns + k 250 ns)
let ph = tt - 125n - 250n * floor((tt - 125n) / 250n)
* expected decisions at the eval edges 625 ns ... 3375 ns (levels of the sequence)
compose expn values 0 1 0 1 0 0 0 1 1 0 0 0
compose expp values 0 1 1 1 0 1 0 1 1 0 1 1
let herr = 0
let derr = 0
let k = 0
while k < 11
  let te = 625n + 250n * k
  let ts = te + 25n
  let tw = te + 249n
  meas tran dn find v(qn) at=ts
  meas tran dp find v(qp) at=ts
  let wdn = dn gt half
  let wdp = dp gt half
  if wdn ne expn[k]
    let derr = derr + 1
  end
  if wdp ne expp[k]
    let derr = derr + 1
  end
  * window from 100 ns before the registering edge to the next evaluate edge
  let win = (tt ge ts) and (tt le tw)
  let e1 = win * (((v(qn) gt half) ne wdn) + ((v(qbn) gt half) eq wdn))
  let e2 = win * (((v(qp) gt half) ne wdp) + ((v(qbp) gt half) eq wdp))
  let herr = herr + mean(e1 + e2) * length(tt)
  let k = k + 1
end
echo "hold_errors = $&herr"
echo "wrong_decisions = $&derr"
* kick-back: |OUT - source| away from the input steps (steps at 175 ns after each edge)
let kw = (tt ge 600n) and ((ph lt 175n) or (ph gt 205n))
let kick = vecmax(abs(v(out) - v(src)) * kw) * 1000
echo "kickback_mv = $&kick"
.endc
.end
