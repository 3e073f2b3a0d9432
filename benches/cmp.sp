Pufcyc comparators in circuit

* first evaluate edge tc0: 5 ns in the search runs, 125 ns in the kick-back and hold runs
.param vpre=0.6 vtest=0.6 tc0=5n

VSUP vdd 0 {vdd}
* EN from sleep (latches defined at the operating point), 3 ns before the first evaluate edge
VEN  en 0 PWL(0 0 2n 0 2.1n {vdd})
VR0  vr0 0 0.3
VR1  vr1 0 0.6
VR2  vr2 0 0.9
VIN  vin 0 0.6
* comparator clock as CCLK in the converter: 4 MHz, evaluate (high) 125 ns
VCLK clk 0 PULSE(0 {vdd} {tc0} 1n 1n 124n 250n)

* search levels: vpre for the first decision, vtest from 2 ns after its reset edge
VS   s1 0 PWL(0 {vpre} {tc0+127n} {vpre} {tc0+129n} {vtest})
* hold sequence (steps in reset, 50 ns after the registering edge), zero before 500 ns;
* levels 0.6 + step: 0.3 0.9 0.6 0.75 0.45 0.6 0.3 0.9 0.9 0.45 0.6 0.6
VH   src s1 PWL(0 0 550n 0 552n -0.3 800n -0.3 802n 0.3 1050n 0.3 1052n 0
+ 1300n 0 1302n 0.15 1550n 0.15 1552n -0.15 1800n -0.15 1802n 0
+ 2050n 0 2052n -0.3 2300n -0.3 2302n 0.3 2550n 0.3 2552n 0.3
+ 2800n 0.3 2802n -0.15 3050n -0.15 3052n 0 3300n 0 3302n 0)
* OUT from VS and VH through the op-amp's closed-loop output impedance in the flip-around
* stage: the benches/cmp_zout.sp fit at ss_cold, OUT = 0.6 V, the highest (peak 2.14 kOhm
* near 90 MHz; 2.24 at 0.3 V; tt 2.01, ff_hot 1.96), within 3 % and 2 deg over 0.1 MHz to
* 2.5 GHz; every R and L scaled by 1.12 for the extracted op-amp (2.38 kOhm at ss_cold):
* peak 2.40 kOhm, row cmp_source_impedance keeps the op-amp under it
* R0: 1/(loop gain) at low frequency
RZ0  src z1 39
* L1 (R1 across it): the loop's rising output impedance
RZ1  z1 z2 1.34k
LZ1  z1 z2 20.2u
* R2 || L2: the second stage's output with Cc shorted
RZ2  z2 out 2.91k
LZ2  z2 out 2.02u
* C = 0.81 pF (loop, load and Cf) less the switch cell's own junctions on OUT (about 0.02 pF)
COUT out 0 0.79p

* CIN from OUT through the real mux (MOU on, every other gate off); cap nodes parked on VR0
* (tops) and VR1 (bottoms)
XSW vdd 0 vin out vr0 cin vr0 vr1 vr2 vr0 vr1 vr1 vr0 vr1 vr1
+ 0 0 0 vdd 0 vdd 0 vdd 0 0 vdd vdd 0 0 0 vdd 0 vdd
+ 0 0 vdd vdd 0 0 vdd vdd 0 pufcyc_switches
* thresholds from the real ladder, EN high
XL  vr0 vr2 vtl vth vdd vdd 0 pufcyc_ladder

* both on CIN as in the core: cmpn at VTH, cmpp at VTL
XN vdd 0 clk cin vth qn qbn en pufcyc_cmpn
XP vdd 0 clk cin vtl qp qbp en pufcyc_cmpp
* sequencer flip-flop inputs
CQN  qn  0 3f
CQBN qbn 0 3f
CQP  qp  0 3f
CQBP qbp 0 3f

.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.save v(vdd) v(clk) v(src) v(out) v(cin) v(vth) v(vtl) v(qn) v(qbn) v(qp) v(qbp)

.control
set num_threads=1
* Loop state is kept in shell variables: vectors made with let live in the
* plot of the run before, which the next run does not see.
set worst_t = 0
* ---- trip level and decision time, one comparator after the other ----
* For each comparator (c = 0: cmpn at VTH, c = 1: cmpp at VTL) and each direction (first
* decision 100 mV below the nominal tap, then the test level; or from 100 mV above), a binary
* search finds the trip level of the second decision: over +-80 mV of the tap in 10 short runs
* (0.16 mV) from below, then over +-4 mV of that level in 6 runs (0.13 mV) from above (the
* hysteresis is <= 0.8 mV; a trip level at the end of a search gives 999). The error is taken
* against the tap as the ladder gives it.
foreach c 0 1
  if $c = 0
    set vref = 0.675
  else
    set vref = 0.525
  end
  foreach dir 0 1
    if $dir = 0
      set lo = -0.08
      set hi = 0.08
      set nrun = 10
      let pre = $vref - 100m
    else
      let lo = $trip_up - 4m
      let hi = $trip_up + 4m
      set lo = "$&lo"
      set hi = "$&hi"
      set lo0 = "$&lo"
      set hi0 = "$&hi"
      set nrun = 6
      let pre = $vref + 100m
    end
    alterparam vpre = $&pre
    set irun = 0
    repeat 10
      if $irun < $nrun
        let mid = ($lo + $hi) / 2
        let vt = $vref + mid
        alterparam vtest = $&vt
        reset
        tran 1n 280n 0 0.5n
        let half = v(vdd)[0] / 2
        if $c = 0
          meas tran qf find v(qn) at=280n
        else
          meas tran qf find v(qp) at=280n
        end
        if qf > half
          set hi = "$&mid"
        else
          set lo = "$&mid"
        end
      end
      let ir = $irun + 1
      set irun = "$&ir"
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
    tran 1n 280n 0 0.5n
    let half = v(vdd)[0] / 2
    meas tran tclk when v(clk)=half rise=2
    if $c = 0
      meas tran vtap find v(vth) at=254n
    else
      meas tran vtap find v(vtl) at=254n
    end
    * clock edge to the falling latch output (QB when Q rises, Q when it falls);
    * the other output follows within one gate delay
    if $c = 0
      if $dir = 0
        meas tran tq when v(qbn)=half fall=1 from=250n
      else
        meas tran tq when v(qn)=half fall=1 from=250n
      end
    else
      if $dir = 0
        meas tran tq when v(qbp)=half fall=1 from=250n
      else
        meas tran tq when v(qp)=half fall=1 from=250n
      end
    end
    let td = (tq - tclk) * 1e9
    echo "t_decide_ns = $&td"
    let wt = td
    if td < $worst_t
      let wt = $worst_t
    end
    set worst_t = "$&wt"
    * the nominal tap less the ladder's own error
    let tapd = $vref - vtap
    if $dir = 0
      set tap_up = "$&tapd"
    else
      set tap_dn = "$&tapd"
    end
  end
  * mV at OUT against the tap: offset the mean of both directions, hysteresis their
  * difference, thr_err the worse, absolute
  let eup = ($trip_up + $tap_up) * 1000
  let edn = ($trip_dn + $tap_dn) * 1000
  let ofs = (eup + edn) / 2
  let hys = abs(eup - edn)
  let terr = abs(eup)
  if abs(edn) > terr
    let terr = abs(edn)
  end
  * a trip level at the edge of the bracket was not found
  if abs($trip_up) > 79m
    let terr = 999
  end
  if abs($trip_dn - $lo0) < 0.2m
    let terr = 999
  end
  if abs($trip_dn - $hi0) < 0.2m
    let terr = 999
  end
  echo "offset_mv = $&ofs"
  echo "hysteresis_mv = $&hys"
  if $c = 0
    echo "thr_err_n_mv = $&terr"
  else
    echo "thr_err_p_mv = $&terr"
  end
end
* the worst decision time of all searches
echo "t_decide_ns = $worst_t"
* ---- kick-back on OUT: OUT held at one level, evaluate edges at 125 and 375 ns, reset edges
* at 250 and 500 ns; the deviation of OUT from the source after the first decision ----
alterparam tc0 = 125n
set worst_k = 0
foreach lv 0.3 0.6 0.9
  alterparam vpre = $lv
  alterparam vtest = $lv
  reset
  tran 1n 545n 0 0.5n
  let dk = abs(v(out) - v(src))
  meas tran kdev max dk from=200n to=545n
  let kick = kdev * 1000
  let wk = kick
  if kick < $worst_k
    let wk = $worst_k
  end
  set worst_k = "$&wk"
end
echo "kickback_mv = $worst_k"
* ---- hold through reset: the sequence of twelve decisions ----
alterparam vpre = 0.6
alterparam vtest = 0.6
reset
tran 1n 3375n
linearize
let half = v(vdd)[0] / 2
let tt = time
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
.endc
.end
